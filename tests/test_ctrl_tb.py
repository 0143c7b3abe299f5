import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "ctrl_tb.sv", ROOT / "rtl" / "sulag_ctrl.sv"]


def figures(text):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name.strip()] = int(value)
    return values


def test_figures_read_bench_summary():
    text = "ctrl_tb started\nfailures = 3\nunknown_outputs = 0\n"
    assert figures(text) == {"failures": 3, "unknown_outputs": 0}


def test_controller_bench(tmp_path):
    image = tmp_path / "ctrl_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "ctrl_tb", "-o", str(image), *map(str, SOURCES)],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr

    assert result.returncode == 0, log
    assert "ctrl_tb finished" in result.stdout, log
    values = figures(result.stdout)
    assert values.get("failures") == 0, log
    assert values.get("unknown_outputs") == 0, log
    assert "FAIL" not in result.stdout, log
