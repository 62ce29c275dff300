from test_rtl_icarus import CASES, ROOT, figures, run_bench


def test_every_output_is_known_from_reset(tmp_path):
    sources = [CASES / "reset_bench.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    values = figures(run_bench(tmp_path, "reset_bench", sources), ["held_unknown", "released_unknown"])
    assert values["held_unknown"] == 0
    assert values["released_unknown"] == 0
