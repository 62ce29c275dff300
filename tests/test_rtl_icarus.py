"""Compile and run the logic's own Icarus testbenches under tests/cases/rtl."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rtl"
COMPILE_TIMEOUT = 120

_FIGURE = re.compile(r"^(\w[\w ]*?) = (-?\d+(?:\.\d+)?)$")


def rtl(*names):
    return [ROOT / "rtl" / f"{name}.sv" for name in names]


def run_bench(folder, top, sources, arguments=(), timeout=300):
    """Compile top with iverilog into folder, run it and return its stdout."""
    folder = pathlib.Path(folder)
    target = folder / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(target)] + [str(s) for s in sources],
                            capture_output=True, text=True, timeout=COMPILE_TIMEOUT)
    if result.returncode != 0:
        raise AssertionError(f"iverilog failed on {top}\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(target)] + list(arguments), cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise AssertionError(f"vvp did not finish {top}\n{result.stdout}{result.stderr}")
    return result.stdout


def figures(text, expected):
    """Read `name = number` lines; every expected name must appear once, and nothing else may."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("/") or "$finish called" in line or line.startswith("VCD"):
            continue
        match = _FIGURE.match(line)
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        name = match.group(1)
        if name in values:
            raise ValueError(f"{name} printed twice")
        values[name] = float(match.group(2))
    missing = set(expected) - set(values)
    if missing:
        raise ValueError(f"missing figures: {sorted(missing)}")
    return values


def test_figures_are_read():
    values = figures("a = 1\nb c = -2.5\n", ["a", "b c"])
    assert values == {"a": 1.0, "b c": -2.5}


@pytest.mark.parametrize("text", [
    "a = 1\ngarbage\n",
    "a = 1\na = 2\n",
    "b = 1\n",
    "a = x\n",
    "",
])
def test_bad_figures_fail(text):
    with pytest.raises(ValueError):
        figures(text, ["a"])


def test_a_bench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"a = 1\") end endmodule\n")
    with pytest.raises(AssertionError):
        run_bench(tmp_path, "broken", [broken])


def test_a_bench_that_never_finishes_fails(tmp_path):
    stuck = tmp_path / "stuck.sv"
    stuck.write_text("module stuck; initial $display(\"a = 1\"); endmodule\n")
    with pytest.raises(AssertionError):
        run_bench(tmp_path, "stuck", [stuck])
