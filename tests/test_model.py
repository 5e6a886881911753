import json

import numpy as np
import pytest

from simtrode import model, model_bench, montecarlo
from simtrode.measure import MeasureError

CASES = "tests/cases"
# 250 units make the sink's ratio of 10 with a feed of 1
BALANCED_UNITS = 250
FIXED_UNITS = 218
INPUT_UNITS = 25
STEPS = (2, 4, 8, 16, 32)
SEARCHED = (1, 2, 5, 10, 31)
# feed at each searched code of the ideal channel, 1 uA a unit and 0.1 uA of keep-alive
TRIM_INPUTS = [code + 0.1 for code in SEARCHED]


def trim_tables(scale=1.0, steps=STEPS):
    """Source array ratios from unit counts, every unit scaled alike, one row for each searched code.

    A scale may be given for each row."""
    scales = np.broadcast_to(scale, len(SEARCHED))

    def ratio(trim, half, row):
        units = FIXED_UNITS + sum(count for bit, count in enumerate(steps) if trim >> bit & 1) + half
        return scales[row] * units / INPUT_UNITS
    return ([[ratio(trim, 1, row) for trim in range(32)] for row in range(len(SEARCHED))],
            [[ratio(trim, 0, row) for trim in range(32)] for row in range(len(SEARCHED))])


def ideal_data():
    return json.loads(open(f"{CASES}/model_ideal.json").read())


def ideal():
    return model.Parameters.from_dict(ideal_data())


def with_figures(params, **changes):
    data = {name: getattr(params, name) for name in params.__dataclass_fields__}
    data.update(changes)
    return model.Parameters.from_dict(data)


def with_trim(params, scale, steps=STEPS):
    on, off = trim_tables(scale, steps)
    return with_figures(params, trim_ratio=on, trim_ratio_half_off=off)


def rule(params, code):
    """The trim that a SAR reaches on a rising table: the highest code at which the source is not stronger."""
    sink = model.sink_at_mid(params, code)
    weaker = [trim for trim in range(32) if model.source_at_mid(params, code, trim, half=False) - sink <= 0]
    return max(weaker, default=0)


def test_ideal_staircases():
    sinks, sources = model.staircases(ideal())
    codes = np.arange(model.CODES)
    assert sinks == pytest.approx(10 * (codes + 0.1), abs=1e-9)
    assert sources == pytest.approx(10 * (codes + 0.1) * 251 / 250, abs=1e-9)


def test_zero_mismatch_balance_after_search():
    # the search compares with the half step off, so at the reset code the sides tie exactly (250 of
    # 250 units); T does not rise, the MSB stays, every later bit finds the source stronger and is
    # cleared, and the search ends at 16; the half step then adds one unit, so every code is 1/250
    # (+0.4%) high, the same at every code as a matched channel must be
    params = ideal()
    assert model.search(params) == 16
    for code in range(model.CODES):
        assert model.balance_pct(params, code, 16) == pytest.approx(100 / BALANCED_UNITS, abs=1e-9)
        assert model.untrimmed_pct(params, code) == pytest.approx(0.0, abs=1e-9)
    for code in SEARCHED:
        assert model.search(params, code) == 16
    figures = model.summary(params)
    assert figures["balance_working_pct"] == pytest.approx(100 / BALANCED_UNITS, abs=1e-9)
    assert figures["balance_low_pct"] == pytest.approx(100 / BALANCED_UNITS, abs=1e-9)


def test_integration_clocks():
    assert [model.integration_clocks(code) for code in (31, 10, 5, 2, 1)] == [2, 5, 10, 25, 50]
    assert model.integration_clocks(26) == 2
    assert model.integration_clocks(24) == 3


# source drift from code 31 down to code 1 at zero mismatch, one scale for each table row, and the
# search that each code's own row gives: 250/(s x 2) - 109 is the highest trim still weaker, floored
DRIFT = (1.0185, 1.0105, 0.9975, 0.9935, 0.9850)
DRIFT_TRIMS = {1: 13, 2: 14, 5: 16, 10: 16, 31: 17}


@pytest.mark.parametrize("code", SEARCHED)
def test_known_answer_search_at_working_code(code):
    params = with_trim(ideal(), DRIFT)
    trim = model.search(params, code)
    assert trim == DRIFT_TRIMS[code] == rule(params, code)
    # half a step is one unit of 250, and the table of these scales is its own step error: a step of
    # two units scaled by the row's scale, off the nominal 0.8% by up to 0.015%
    row = SEARCHED.index(code)
    step_error = abs(DRIFT[row] - 1) * 0.8
    assert abs(model.balance_pct(params, code, trim)) <= 0.4 + step_error + 1e-9


def test_doubled_unit_dnl():
    units = [1.0] * model.UNITS
    units[12] = 2.0
    params = with_figures(ideal(), unit_ua=units)
    sinks, sources = model.staircases(params)
    for currents in (sinks, sources):
        step = currents[13] - currents[12]
        nominal = currents[12] - currents[11]
        assert step / nominal - 1 == pytest.approx(1.0, abs=1e-12)
    # against the endpoint fit the doubled unit also raises full scale from 31 to 32 units, so
    # its step of two units reads as 2*31/32 - 1 = 0.9375 LSB
    figures = model.linearity(params)
    assert figures["sink"][1] == pytest.approx(0.9375, abs=1e-12)
    assert figures["source"][1] == pytest.approx(0.9375, abs=1e-12)
    assert model.summary(params)["dnl_lsb"] == pytest.approx(0.9375, abs=1e-12)
    assert model.summary(ideal())["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_step_error_moves_searched_code():
    # source 1% weak: 252 x 0.99 = 249.5 is still short of 250, 254 x 0.99 = 251.5 is past it
    assert model.search(with_trim(ideal(), 0.99)) == 17
    # a bit-0 step of 3 units instead of 2 puts code 17 at 253 x 0.99 = 250.5, so bit 0 is cleared
    assert model.search(with_trim(ideal(), 0.99, steps=(3, 4, 8, 16, 32))) == 16
    # source 1% strong ends at 14 (248 x 1.01 = 250.5); a bit-0 step of 1 unit gives 247 x 1.01 = 249.5
    assert model.search(with_trim(ideal(), 1.01)) == 14
    assert model.search(with_trim(ideal(), 1.01, steps=(1, 4, 8, 16, 32))) == 15


def test_comparator_offset_sign():
    # a step is 2.488 uA at code 31 (311 uA), so an offset of +3 uA keeps bit 0 at code 17, while
    # any negative offset turns the tie at the reset code into a stronger source
    assert model.search(with_figures(ideal(), comparator_offset_ua=3.0)) == 17
    assert model.search(with_figures(ideal(), comparator_offset_ua=-0.01)) == 15


def test_comparator_offset_shrinks_with_integration():
    # at code 10 a step is 0.808 uA; 3 uA over 5 clocks instead of 2 is 1.2 uA, still past one step,
    # and 1.5 uA is 0.6 uA, short of it
    assert model.search(with_figures(ideal(), comparator_offset_ua=3.0), 10) == 17
    assert model.search(with_figures(ideal(), comparator_offset_ua=1.5), 10) == 16


def test_search_at_code_zero_refused():
    with pytest.raises(model.ModelError, match="refused"):
        model.search(ideal(), 0)
    with pytest.raises(model.ModelError):
        model.search(ideal(), 32)


@pytest.mark.parametrize("code", SEARCHED)
def test_trim_range_ends(code):
    params = ideal()
    # 219 and 281 units of 250, 0.876 and 1.124 with the half step on
    assert model.source(params, code, 0) / model.sink(params, code) == pytest.approx(0.876, abs=1e-12)
    assert model.source(params, code, 31) / model.sink(params, code) == pytest.approx(1.124, abs=1e-12)
    # a source 13% weak or 15% strong is past either end, and the search stops there
    weak, strong = with_trim(params, 0.87), with_trim(params, 1.15)
    assert model.search(weak, code) == 31
    assert model.balance_pct(weak, code, 31) == pytest.approx((0.87 * 281 / 250 - 1) * 100, abs=1e-9)
    assert model.search(strong, code) == 0
    assert model.balance_pct(strong, code, 0) == pytest.approx((1.15 * 219 / 250 - 1) * 100, abs=1e-9)
    # a source just inside either end stops one code short of it (279 and 221 units, half step off)
    assert model.search(with_trim(params, 250 / 279), code) == 30
    assert model.search(with_trim(params, 250 / 221), code) == 1


def test_table_rows_apply_at_their_own_code():
    # rows differ only at code 5's feed; codes 4 and 6 lie between rows and take part of it
    scales = (1.0, 1.0, 0.98, 1.0, 1.0)
    params = with_trim(ideal(), scales)
    assert model.source(params, 5) / model.sink(params, 5) == pytest.approx(0.98 * 251 / 250, abs=1e-12)
    assert model.source(params, 4) / model.sink(params, 4) == pytest.approx((1 - 0.02 * 2 / 3) * 251 / 250,
                                                                         abs=1e-12)
    assert model.source(params, 31) / model.sink(params, 31) == pytest.approx(251 / 250, abs=1e-12)


def test_output_resistance_signs():
    params = ideal()
    full = model.sink(params, 31)
    assert model.sink(params, 31, params.vmid_v + 1.0) - full == pytest.approx(1 / 5.0, abs=1e-12)
    assert model.source(params, 31, electrode_v=params.vmid_v + 1.0) - model.source(params, 31) == \
        pytest.approx(-1 / 20.0, abs=1e-12)
    # conductance scales with the current, so code 1 moves 31.1/1.1 times less
    assert model.sink(params, 1, params.vmid_v - 1.0) - model.sink(params, 1) == \
        pytest.approx(-1 / 5.0 * 11 / 311, abs=1e-12)


def test_ratio_change_with_input_bends_staircase():
    # a sink ratio falling 1% from no input to full scale bows the staircase; the endpoint fit
    # then leaves INL of the opposite sign in mid-scale
    grid = np.array(ideal().sink_input_ua)
    ratio = 10 * (1 - 0.01 * grid / grid[-1])
    figures = model.linearity(with_figures(ideal(), sink_ratio=ratio))
    assert figures["sink"][0] > 0.05
    assert figures["source"][0] == pytest.approx(0.0, abs=1e-9)


def test_interpolation_extends_end_segments():
    grid, values = [1.0, 2.0, 3.0], [10.0, 20.0, 40.0]
    assert model.interpolate(0.5, grid, values) == pytest.approx(5.0)
    assert model.interpolate(3.5, grid, values) == pytest.approx(50.0)
    assert model.interpolate(2.5, grid, values) == pytest.approx(30.0)


def test_round_trip(tmp_path):
    path = tmp_path / "model.json"
    ideal().save(path)
    assert model.Parameters.load(path) == ideal()


@pytest.mark.parametrize("name, figure", [("model_missing.json", "keepalive_ua"),
                                          ("model_garbled.json", "unit_ua"),
                                          ("model_truncated.json", "not JSON"),
                                          ("no_such_file.json", "no such file")])
def test_bad_parameters_fail_naming_the_figure(name, figure):
    with pytest.raises(model.ModelError, match=figure):
        model.Parameters.load(f"{CASES}/{name}")


def test_wrong_count_and_unknown_figure_fail():
    data = ideal_data()
    with pytest.raises(model.ModelError, match="unit_ua"):
        model.Parameters.from_dict(dict(data, unit_ua=[1.0] * 30))
    with pytest.raises(model.ModelError, match="trim_ratio"):
        model.Parameters.from_dict(dict(data, trim_ratio=[[10.0] * 31] * 5))
    with pytest.raises(model.ModelError, match="trim_ratio_half_off"):
        model.Parameters.from_dict(dict(data, trim_ratio_half_off=data["trim_ratio_half_off"][:4]))
    with pytest.raises(model.ModelError, match="trim_input_ua"):
        model.Parameters.from_dict(dict(data, trim_input_ua=31.1))
    with pytest.raises(model.ModelError, match="sink_rout_mohm"):
        model.Parameters.from_dict(dict(data, sink_rout_mohm=float("nan")))
    with pytest.raises(model.ModelError, match="sink_gain"):
        model.Parameters.from_dict(dict(data, sink_gain=10.0))
    with pytest.raises(model.ModelError, match="feed_input_ua"):
        model.Parameters.from_dict(dict(data, feed_input_ua=data["feed_input_ua"][::-1]))


def test_bad_code_or_trim_fails():
    with pytest.raises(model.ModelError):
        model.sink(ideal(), 32)
    with pytest.raises(model.ModelError):
        model.source(ideal(), 31, trim=32)


def test_gm_id_of_exponential():
    # weak inversion with n = 1.3 at 300 K: gm/ID is 1/(n kT/q) at every point
    slope = 1 / (1.3 * 0.025852)
    gate = np.linspace(0.1, 0.3, 11)
    current = 1e-9 * np.exp(slope * gate)
    assert model_bench.gm_id(current, gate) == pytest.approx(np.full(11, slope), rel=1e-9)


def test_staircase_deck_parts():
    netlist, control = model_bench.staircase_parts()
    lines = model_bench.electrode_readings(control)
    assert sum("avg v(elec)" in line for line in lines) == 2
    assert any(line.strip().startswith("tran ") for line in lines)
    with pytest.raises(model_bench.BenchError):
        model_bench.electrode_readings([line for line in control if "isrc" not in line])


def test_staircase_record_garbled_fails():
    text = "\n".join(f"isnk{code} = -{10 * code + 1}e-6\nvsnk{code} = 1.6" for code in range(32))
    with pytest.raises(MeasureError):
        model_bench.staircase(text)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_montecarlo_without_mismatch_repeats_nominal(monkeypatch):
    monkeypatch.setattr(montecarlo, "MISMATCH", {"nmos": (0, 0, 0, 0), "pmos": (0, 0, 0, 0)})
    results = montecarlo.run(ideal(), draws=5)
    assert results["trim_code"] == pytest.approx([16] * 5)
    assert results["trimmed_31"] == pytest.approx([100 / BALANCED_UNITS] * 5, abs=1e-9)
    assert results["untrimmed_1"] == pytest.approx([0.0] * 5, abs=1e-9)


def test_montecarlo_unit_sigma():
    # a 1u x 4u LV PMOS at gm/ID 6: 6 x 2.2 mV/2, 0.33%/2 and 4 nm of 1 um in quadrature, 0.78%
    expected = np.sqrt((6 * 2.2e-3 / 2) ** 2 + (0.0033 / 2) ** 2 + 0.004 ** 2)
    rng = np.random.default_rng(1)
    errors = [montecarlo.current_error(montecarlo.device_draw(rng, montecarlo.UNIT_SOURCE), 6.0)
              for _ in range(20000)]
    assert np.std(errors) == pytest.approx(expected, rel=0.03)


def test_montecarlo_mirror_offset_cancels_in_balance(monkeypatch):
    # an offset of N1 alone moves the sink and the source alike, so the untrimmed balance stays
    draws = iter([(2e-3, 0.0)] + [(0.0, 0.0)] * 100)
    monkeypatch.setattr(montecarlo, "device_draw", lambda rng, device: next(draws))
    params = montecarlo.sample(ideal(), np.random.default_rng(1))
    assert model.sink(params, 31) != pytest.approx(model.sink(ideal(), 31), rel=1e-3)
    for code in (1, 10, 31):
        assert model.untrimmed_pct(params, code) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\ninl,tt sample 1,0.1,LSB,extracted\n",
                                  "row,where,value,unit,netlist\ninl,tt sample 1,x,LSB,extracted\n"])
def test_transistor_values_incomplete_fails(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.transistor_values([tmp_path])
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.transistor_values([tmp_path / "missing"])


def test_trim_drives_need_five_bits(tmp_path, monkeypatch):
    rig = tmp_path / "rig.spice"
    rig.write_text(" ".join(f"dtr{bit}_in" for bit in range(4)) + " dhalf_in\n")
    monkeypatch.setattr(model_bench, "RIG", rig)
    with pytest.raises(model_bench.BenchError, match="dtr4_in"):
        model_bench.drives(1.2)
    rig.write_text(" ".join(f"dtr{bit}_in" for bit in range(5)) + " dhalf_in\n")
    lines = model_bench.drives(1.2)
    assert sum(line.startswith("Btrim") for line in lines) == 6
    assert any("xrig.dhalf_in" in line for line in lines if line.startswith("Rtrim5"))


def test_trim_table_swept_at_each_searched_feed():
    lines = model_bench.block_commands(1.2, 3.3)
    for code in SEARCHED[:-1]:
        lines += model_bench.trim_commands(1.2, 3.3, code, (code + 0.1) * 1e-6)
    feeds = sorted(float(line.split()[-1]) for line in lines if line.startswith("alter iprg dc = ")
                   and not line.endswith(" 0"))
    assert feeds == pytest.approx([(code + 0.1) * 1e-6 for code in SEARCHED], rel=1e-6)
    assert sum(line == "dc vtrim 0 63 1" for line in lines) == len(SEARCHED)
    assert "alter vtrim dc = 48" in lines
