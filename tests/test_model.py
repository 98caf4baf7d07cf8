import math

import numpy as np
import pytest

from butro import measure
from butro.model import Bank, Model, Ring, period_jitter, phase_noise_dbc
from cases import synth

PERIOD = 250e-12


# ONE STEP OF THE STAIRCASE

def level(columns, start=0.5e-9, end=2.9e-9):
    figures = measure.measure_carrier(columns, start, end)
    figures.update(measure.measure_phases(columns, start, end))
    return figures


def test_level_figures():
    figures = level(synth.ring_columns(freq=3.7e9, vr=0.95, current=2.5e-3))
    assert figures["freq_hz"] == pytest.approx(3.7e9, rel=1e-4)
    assert figures["vr_v"] == pytest.approx(0.95)
    assert figures["current_a"] == pytest.approx(2.5e-3, rel=2e-3)
    assert figures["node_phase"] == pytest.approx(np.arange(8) / 8, abs=1e-3)
    assert figures["buffer_delay_s"] == pytest.approx(np.full(8, 100e-12), abs=0.5e-12)


def test_level_node_offset_and_delay():
    figures = level(synth.ring_columns(node_offsets={"p2": 0.02}, delays={5: 130e-12}))
    assert figures["node_phase"][2] == pytest.approx(0.25 + 0.02, abs=1e-3)
    assert figures["buffer_delay_s"][5] == pytest.approx(130e-12, abs=0.5e-12)
    assert figures["buffer_delay_s"][2] == pytest.approx(100e-12, abs=0.5e-12)


def test_level_slew_scales_with_swing():
    low = level(synth.ring_columns(vr=0.8))["slew_v_per_s"]
    high = level(synth.ring_columns(vr=1.0))["slew_v_per_s"]
    assert high / low == pytest.approx(1.25, rel=1e-2)


def test_level_swapped_nodes_fail():
    columns = synth.ring_columns()
    columns["n1"], columns["p2"] = columns["p2"], columns["n1"]
    with pytest.raises(measure.PhaseOrderError, match="n1"):
        level(columns)


def test_level_stuck_output_fails():
    columns = synth.ring_columns()
    columns["ph3"] = np.full_like(columns["ph3"], 0.6)
    with pytest.raises(measure.PhaseOrderError, match="ph3"):
        level(columns)


def test_level_extra_crossings_fail():
    columns = synth.ring_columns()
    columns["ph6"] = synth.VDD * synth.square(columns["time"] * 8e9, 1 / 8e9)
    with pytest.raises(measure.PhaseOrderError, match="ph6 does not rise once a cycle"):
        level(columns)


def test_carrier_without_outputs():
    columns = synth.ring_columns(freq=3.3e9)
    for name in measure.PHASES:
        del columns[name]
    assert measure.measure_carrier(columns, 0.5e-9, 2.9e-9)["freq_hz"] == pytest.approx(3.3e9, rel=1e-4)


def test_level_window_outside_record_fails():
    columns = synth.cut(synth.ring_columns(), 2e-9)
    with pytest.raises(measure.RecordError, match="does not hold"):
        level(columns)


def test_level_needs_three_cycles():
    with pytest.raises(measure.RecordError, match="three are needed"):
        level(synth.ring_columns(freq=1e9))


def test_level_missing_column_fails():
    columns = synth.ring_columns()
    del columns["ibench"]
    with pytest.raises(measure.RecordError, match="ibench"):
        level(columns)


# MODEL OF A KNOWN CIRCUIT
# The bank is ideal current sources, 1 mA + PVT x 40 uA + ACQ x 1.6 uA, falling linearly to zero over
# the last 0.1 V below VDD. The ring draws I = G VR^2 and runs at f = K VR.

VDD = 1.2
G, K = 3e-3, 5e9


def known_model(pvt_scale=None, node_phase=None, buffer_delay=None):
    grid = np.linspace(0.3, VDD, 181)
    headroom = np.clip((VDD - grid) / 0.1, 0, 1)
    pvt_scale = pvt_scale or [1] * 5
    bank = Bank(grid, 1e-3 * headroom, np.array([2 ** k * 40e-6 * s * headroom for k, s in enumerate(pvt_scale)]),
                np.array([2 ** k * 1.6e-6 * headroom for k in range(6)]))
    vr = np.linspace(0.5, 1.3, 9)
    current = G * vr ** 2
    steps = len(vr)
    node_phase = np.tile(np.arange(8) / 8 if node_phase is None else node_phase, (steps, 1))
    buffer_delay = np.tile(np.full(8, 80e-12) if buffer_delay is None else buffer_delay, (steps, 1))
    ring = Ring(current, vr, K * vr, 10e9 * vr, node_phase, buffer_delay)
    return Model("known", VDD, bank, ring, 1e-23, 40e-15, 1.0)


def test_operating_point_balances_bank_and_ring():
    model = known_model()
    for pvt, acq in ((0, 0), (16, 32), (31, 63)):
        current, vr = model.operating_point(pvt, acq)
        expected = 1e-3 + pvt * 40e-6 + acq * 1.6e-6
        assert current[0] == pytest.approx(expected, rel=1e-4)
        assert vr[0] == pytest.approx(math.sqrt(expected / G), rel=1e-3)
        assert model.frequency(pvt, acq)[0] == pytest.approx(K * math.sqrt(expected / G), rel=1e-3)


def test_bank_in_triode_near_vdd():
    model = known_model()
    model.ring.vr = model.ring.vr + 0.35  # the ring now needs VR above 1.1 V at every code
    current, vr = model.operating_point(31, 63)
    assert vr[0] > VDD - 0.1
    assert current[0] < 1e-3 + 31 * 40e-6 + 63 * 1.6e-6


def test_code_table_and_steps():
    model = known_model()
    table = model.frequency_table()
    assert table.shape == (32, 64)
    assert np.all(np.diff(table, axis=1) > 0) and np.all(np.diff(table, axis=0) > 0)
    steps = model.acq_steps_pct(16)
    assert steps.max() == pytest.approx(100 * 0.5 * 1.6e-6 / (1e-3 + 16 * 40e-6), rel=0.05)
    assert model.carry_overlap_pct().min() > 0


def test_wide_acq_unit_shows_in_steps():
    model = known_model()
    model.bank.acq[5] = model.bank.acq[5] * 41 / 32
    steps = model.acq_steps_pct(16)
    assert np.argmax(steps) == 31
    assert steps[31] / np.median(steps) == pytest.approx(10, rel=0.05)


def test_short_pvt_bit_opens_a_carry():
    overlap = known_model(pvt_scale=[1, 1, 1, 1, 1.2]).carry_overlap_pct()
    assert np.argmin(overlap) == 15
    assert overlap.min() < 0


def test_phase_errors_in_both_orders():
    for late in (2, 5):
        phase = np.arange(8) / 8
        phase[late] += 0.01
        errors = known_model(node_phase=phase).phase_errors(16, 32)
        assert errors[late - 1] == pytest.approx(3.6, abs=1e-6)
        assert errors[late] == pytest.approx(-3.6, abs=1e-6)
        assert np.sum(np.abs(errors)) == pytest.approx(7.2, abs=1e-6)


def test_buffer_delay_enters_at_the_carrier():
    delay = np.full(8, 80e-12)
    delay[3] += 2e-12
    model = known_model(buffer_delay=delay)
    frequency = model.frequency(16, 32)[0]
    errors = model.phase_errors(16, 32)
    assert errors[3] == pytest.approx(-360 * 2e-12 * frequency, rel=1e-6)
    assert errors[2] == pytest.approx(360 * 2e-12 * frequency, rel=1e-6)


def test_jitter_equation():
    # 1e-23 A^2/Hz over a 50 ps transition on 40 fF, 20 V/ns slew
    jitter = period_jitter(1e-23, 40e-15, 1.0, 20e9)
    voltage = math.sqrt(1e-23 * 50e-12 / 2) / 40e-15
    assert jitter == pytest.approx(math.sqrt(8) * voltage / 20e9)
    assert phase_noise_dbc(4e9, jitter) == pytest.approx(10 * math.log10(4e9 ** 3 * jitter ** 2 / 1e14))


def test_saved_model_reads_back(tmp_path):
    model = known_model()
    model.save(tmp_path / "model.json")
    again = Model.load(tmp_path / "model.json")
    assert again.frequency(21, 40)[0] == model.frequency(21, 40)[0]
    assert again.phase_errors(21, 40) == pytest.approx(model.phase_errors(21, 40))
