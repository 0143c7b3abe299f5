* Two levels of subcircuits with two MOSFETs, a resistor and a capacitor
.subckt cell a b c vdd vss
xn1 a b inner vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ split over two lines
xp1 inner c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xr1 inner vss vss sky130_fd_pr__res_high_po_0p35 l=10
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cell

.subckt chip in out vdd gnd
xleft in mid out vdd gnd cell
XRIGHT mid out in vdd 0 cell
.ends
