"""The crossings table reads bench logs and marks figures outside budget."""

from betsinc import crossings


def test_log_and_marks(tmp_path, capsys):
    corner = tmp_path / "ss_hot_lv"
    (corner / "blocks").mkdir(parents=True)
    (corner / "blocks" / "ta_tb.log").write_text(
        "Doing analysis\ngm_ms = 7.5e+00\nro_kohm = 1.3e+01\n")
    (corner / "blocks" / "bank_tb.log").write_text("settle_pre_ns = 1.000000e+03\n")
    (corner / "startup.log").write_text("not settled within 5 mV by the end of the run\n")
    assert crossings.main([str(tmp_path), "ss_hot_lv"]) == 0
    out = capsys.readouterr().out
    assert "miss ss_hot_lv: ta gm (mS) = 7.5 *" in out
    assert "ta output resistance" in out and "miss ss_hot_lv: ta output" not in out
    assert "miss ss_hot_lv: bank PRE settling, 37 ns (ns) = unsettled *" in out
    assert "miss ss_hot_lv: start-up to 5 mV (us) = none" in out
    assert "misses = 3" in out
