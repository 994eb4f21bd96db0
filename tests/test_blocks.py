import pytest

from measure import agreement, blocks, spice
from measure.bus import MeasureError


def vtc_figures(ramp, tp_high, tn_low, tp_low, tn_high):
    """vtc_block's measures for crossing times given after each conversion's ramp start, ns."""
    return {
        "t_ramp": ramp * 1e-9,
        "t_tp": (ramp + tp_high) * 1e-9,
        "t_tn": (ramp + tn_low) * 1e-9,
        "t_tp2": (ramp + 100 + tp_low) * 1e-9,
        "t_tn2": (ramp + 100 + tn_high) * 1e-9,
    }


def test_side_line_and_sign():
    # 73 ns/V around 27.6 ns, as the vtc gives at tt
    nominal = blocks.crossings(vtc_figures(10.7, 36.75, 18.5, 18.5, 36.75))
    stepped = blocks.crossings(vtc_figures(10.7, 36.95, 18.7, 18.7, 36.95))
    parameters = blocks.vtc_parameters(nominal, stepped, ramp_start_ns=1.0)
    assert parameters["tp_gain_ns_v"] == pytest.approx(73.0, rel=1e-6)
    assert parameters["tn_gain_ns_v"] == pytest.approx(73.0, rel=1e-6)
    assert parameters["tp_mid_ns"] == pytest.approx(1.0 + 27.625, rel=1e-6)
    assert parameters["tp_vdd_ns_v"] == pytest.approx(0.2 / 0.02, rel=1e-6)


def test_unequal_sides_keep_their_own_lines():
    nominal = blocks.crossings(vtc_figures(10.0, 40.0, 20.0, 15.0, 30.0))
    parameters = blocks.vtc_parameters(nominal, nominal, ramp_start_ns=0.0)
    assert parameters["tp_gain_ns_v"] == pytest.approx(100.0)
    assert parameters["tn_gain_ns_v"] == pytest.approx(40.0)
    assert parameters["tp_mid_ns"] == pytest.approx(27.5)
    assert parameters["tn_mid_ns"] == pytest.approx(25.0)


def test_swapped_side_fails():
    nominal = blocks.crossings(vtc_figures(10.0, 18.5, 18.5, 36.75, 36.75))
    with pytest.raises(MeasureError, match="earlier"):
        blocks.vtc_parameters(nominal, nominal, ramp_start_ns=0.0)


def test_missing_measure_fails():
    figures = vtc_figures(10.7, 36.75, 18.5, 18.5, 36.75)
    del figures["t_tn2"]
    with pytest.raises(MeasureError, match="t_tn2"):
        blocks.crossings(figures)


def test_clock_events_from_the_falling_edge():
    figures = {"ramp_start_ns": 1.28, "phr_open_ns": 0.60, "phi_open_ns": 0.89, "win_rise_ns": 0.84,
               "win_fall_ns": 0.84, "lat_ns": 1.98, "done_ns": 3.07, "ring_rst_ns": 6.04, "ring_release_ns": 0.64}
    clock = blocks.clock_parameters(figures)
    assert clock["win_rise_ns"] == pytest.approx(0.84)
    assert clock["win_fall_ns"] == pytest.approx(50.84)
    assert clock["ring_release_ns"] == pytest.approx(0.64)
    assert clock["sample_ns"] == pytest.approx(0.60)


def test_write_needs_every_name(tmp_path):
    with pytest.raises(MeasureError, match="noise_mv"):
        blocks.write(tmp_path / "params.txt", {name: 1.0 for name in blocks.NAMES if name != "noise_mv"}, "tt")
    blocks.write(tmp_path / "params.txt", {name: 1.0 for name in blocks.NAMES}, "tt")
    lines = (tmp_path / "params.txt").read_text().split("\n")
    assert lines[0].startswith("# written by")
    assert "period_ns = 1" in lines


def test_values_read_echo_and_measure_lines():
    text = "t_tp                =  4.749271e-08\nnoise_mv = 0.566\nError: something\nlabel = text\n"
    assert spice.values(text) == {"t_tp": pytest.approx(4.749271e-08), "noise_mv": pytest.approx(0.566)}
    assert spice.ERROR.search("Error: measure  t_first  when(WHEN) : Cannot evaluate")
    assert spice.ERROR.search("doAnalyses: TRAN:  Timestep too small")


def test_substitute_sets_a_deck_parameter():
    body = ".param iring_ua=10 interval=20n\niring a b {iring_ua*1u}"
    assert ".param iring_ua=9.96 interval=20n" in spice.substitute(body, {"iring_ua": 9.96})
    with pytest.raises(MeasureError, match="level"):
        spice.substitute(body, {"level_high": 0.7})


def test_deck_body_drops_the_netlist_cells(tmp_path, monkeypatch):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt inner a b\nr1 a b 1k\n.ends\n.subckt block a b\nxi a b inner\n.ends block\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {cell}\nxdut n1 0 block\n.save v(xdut.xi.a)\n.end\n")
    body = spice.deck_body(deck, defined={"block"}, flat={"block"})
    assert "title" not in body
    assert ".subckt block" not in body and ".subckt inner" in body
    assert "v(xdut.xi_a)" in body
    assert ".end\n" not in body + "\n"


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere/cell.spice\n.end\n")
    with pytest.raises(MeasureError, match="cannot read"):
        spice.deck_body(deck)


def test_model_error_in_both_orders():
    assert agreement.model_error([500, 510, 520], [501, 507, 520]) == 3
    assert agreement.model_error([501, 507, 520], [500, 510, 520]) == 3
    assert agreement.model_error([500, None], [500, 600]) == agreement.UNKNOWN_DISTANCE
    with pytest.raises(MeasureError):
        agreement.model_error([500], [500, 501])

