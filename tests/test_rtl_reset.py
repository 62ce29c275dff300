from test_rtl_icarus import ROOT, figures, run_bench


def test_every_output_is_known_from_reset(tmp_path):
    # both tops with the lanes' clocks running, and the receiving die again with no forwarded clock
    sources = [ROOT / "tb" / "reset_bench.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    names = ["unknown_outputs_clocked", "unknown_outputs_no_clock"]
    values = figures(run_bench(tmp_path, "reset_bench", sources), names)
    assert all(values[name] == 0 for name in names)
