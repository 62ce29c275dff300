from test_rtl_icarus import CASES, ROOT, figures, run_bench


def test_every_output_is_known_from_reset(tmp_path):
    # both tops with the lanes' clocks running, and the receiving die again with no forwarded clock
    sources = [CASES / "reset_bench.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    names = ["held_unknown", "released_unknown", "still_held_unknown", "still_released_unknown"]
    values = figures(run_bench(tmp_path, "reset_bench", sources), names)
    assert all(values[name] == 0 for name in names)
