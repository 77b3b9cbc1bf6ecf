"""Textbook study: the Level 3 inverter's sweep and operating point against the formulas."""

import math
from functools import partial

import pytest

from impedance_audit.parasitics import TEXTBOOK_LEVEL3
from impedance_audit.textbook import (AGREEMENT, BIASES, LOADS, TextbookError, compare, misses, parse_delays,
                                      parse_operating_point, render_operating_point, render_sweep, report,
                                      run_deck, run_study, terminal_voltages)

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    return run_study(tmp_path_factory.mktemp("textbook"))


def test_sweep_fits_both_edges(study):
    for edge in ("fall", "rise"):
        fit = study.fits[edge]
        print(f"output {edge}: R {fit.R:.0f} ohm, t0 {fit.t0 * 1e12:.2f} ps, Cp {fit.Cp * 1e15:.1f} fF")
        assert fit.linear and fit.R > 0 and fit.Cp > 0
        assert len(study.delays[edge]) == len(LOADS)
        assert all(later > earlier for earlier, later in zip(study.delays[edge], study.delays[edge][1:]))

    # The PMOS of twice the width still pulls up more slowly than the NMOS pulls down
    assert study.fits["rise"].R > study.fits["fall"].R


def test_junction_and_overlap_agree_with_ngspice(study):
    checked = [row for row in study.rows if row.kind in ("junction", "overlap")]
    for row in checked:
        print(f"{row.bias} {row.device} {row.quantity}: formula {row.formula:.5g}, ngspice {row.ngspice:.5g}")
    assert len(checked) >= 12
    assert misses(study.rows) == []


def test_every_gate_row_names_its_cause(study):
    gates = [row for row in study.rows if row.kind == "gate"]
    assert {row.region for row in gates} == {"off", "linear", "saturation"}
    assert all(row.cause for row in gates)
    assert all(not row.cause for row in study.rows if row.kind != "gate")


def test_table_2_2_1_bias_puts_m1_off_and_m2_linear(study):
    regions = {(row.bias, row.device): row.region for row in study.rows}
    assert regions[(BIASES[0][0], "m1")] == "off"
    assert regions[(BIASES[0][0], "m2")] == "linear"
    assert regions[(BIASES[1][0], "m1")] == "saturation"


# Faults the comparison must catch


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    # Read ngspice's operating points again, so that one reading can be planted wrong
    folder = tmp_path_factory.mktemp("points")
    return {bias: parse_operating_point(run_deck(render_operating_point(level), "op.sp", folder), "op.sp")
            for bias, level in BIASES}


def test_readings_compare_clean(readings):
    assert misses(compare(readings)) == []


def test_swapped_drain_and_source_are_caught(readings):
    swapped = {bias: {device: dict(values) for device, values in point.items()} for bias, point in readings.items()}
    m1 = swapped[BIASES[0][0]]["m1"]
    m1["cbd"], m1["cbs"] = m1["cbs"], m1["cbd"]
    missed = {(row.device, row.quantity) for row in misses(compare(swapped))}
    assert missed == {("m1", "cbd"), ("m1", "cbs")}


@pytest.mark.parametrize("quantity", ["cbd", "cgs", "cgb"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_is_caught(readings, quantity, factor):
    # m1 at Table 2.2.1's bias: a junction, an overlap alone, and the gate-bulk row, which is a gate row
    changed = {bias: {device: dict(values) for device, values in point.items()} for bias, point in readings.items()}
    changed[BIASES[0][0]]["m1"][quantity] *= factor
    missed = {(row.bias, row.device, row.quantity) for row in misses(compare(changed))}
    if quantity == "cgb":
        assert missed == set()
    else:
        assert missed == {(BIASES[0][0], "m1", quantity)}


def test_agreement_just_past_the_bound(readings):
    # Move m1's drain junction to just inside and just past 1 %
    formula = next(row.formula for row in compare(readings) if (row.device, row.quantity) == ("m1", "cbd")
                   and row.bias == BIASES[0][0])
    for factor, missed in ((1 + AGREEMENT * 0.999, False), (1 + AGREEMENT * 1.001, True)):
        changed = {bias: {device: dict(values) for device, values in point.items()}
                   for bias, point in readings.items()}
        changed[BIASES[0][0]]["m1"]["cbd"] = formula * factor
        assert bool(misses(compare(changed))) == missed


def test_pmos_voltages_turn_back_to_terminal_signs():
    point = {"vgs": 3.0, "vds": 4e-8, "vbs": -1e-10, "von": -0.896}
    turned = terminal_voltages(point, TEXTBOOK_LEVEL3["cmosp"])
    assert (turned["vgs"], turned["vds"], turned["vbs"], turned["von"]) == (-3.0, -4e-8, 1e-10, -0.896)
    assert terminal_voltages(point, TEXTBOOK_LEVEL3["cmosn"]) == point


# Decks and parsing


def test_sweep_deck_holds_the_cards_devices_and_one_tran_a_load():
    deck = render_sweep(output_rises=False)
    assert ".model cmosn nmos level=3" in deck and ".model cmosp pmos level=3" in deck
    assert "m1 out in 0 0 cmosn w=6e-06 l=6e-07 ad=7.2e-12 as=7.2e-12 pd=8.4e-06 ps=8.4e-06" in deck
    assert "m2 out in vdd vdd cmosp w=1.2e-05 l=6e-07" in deck
    assert deck.count("\ntran ") == len(LOADS)
    assert "trig v(in) val=1.5 rise=1 targ v(out) val=1.5 fall=1" in deck
    assert "trig v(in) val=1.5 fall=1 targ v(out) val=1.5 rise=1" in render_sweep(output_rises=True)


def test_missing_or_garbled_delay_fails():
    printed = "\n".join(f"delay_{number} = {1e-11 * (number + 1):e}" for number in range(len(LOADS)))
    assert parse_delays(printed, "deck") == approx([1e-11 * (number + 1) for number in range(len(LOADS))], rel=1e-6)
    with pytest.raises(TextbookError, match="no delay for load"):
        parse_delays(printed.replace("delay_3 ", "delay_x "), "deck")
    with pytest.raises(TextbookError, match="no delay for load"):
        parse_delays(printed.replace("delay_2 = ", "delay_2 = failed"), "deck")


def test_missing_operating_point_value_fails(readings):
    printed = "\n".join(f"@{device}[{name}] = {value:e}" for device, values in readings[BIASES[0][0]].items()
                        for name, value in values.items() if name != "cgb" or device != "m2")
    with pytest.raises(TextbookError, match="no cgb for m2"):
        parse_operating_point(printed, "deck")


def test_report_names_its_run_and_the_text_figures(study):
    text = report(study, "impedance-audit textbook")
    assert f"textbook run {study.run}" in text
    assert "| 817 |" in text and "| 1281 |" in text
    assert not any(math.isnan(row.difference) for row in study.rows)
