import subprocess

from test_rtl_icarus import ROOT

MODULES = ["tx_logic", "rx_logic", "ser16to8", "des8to16", "prbs_gen", "prbs_check", "lane_repair",
           "training_pattern", "clock_detect", "deskew_search", "train_seq", "slice_regs"]
YOSYS_TIMEOUT = 600


def yosys(script):
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=YOSYS_TIMEOUT)


def test_both_tops_read_with_slang():
    sources = " ".join(str(ROOT / "rtl" / f"{name}.sv") for name in MODULES)
    result = yosys(f"read_slang {sources} --top tx_logic,rx_logic; proc; check -assert -noinit; "
                   "tee -o /dev/stdout ls")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.split() == ["2", "modules:", "rx_logic", "tx_logic"]


def test_a_missing_module_fails(tmp_path):
    top = tmp_path / "top.sv"
    top.write_text("module top (input logic a, output logic b); missing part (.a(a), .b(b)); endmodule\n")
    result = yosys(f"read_slang {top} --top top")
    assert result.returncode != 0
