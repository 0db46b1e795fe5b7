import json
import math

import numpy as np
import pytest
from scipy import integrate, optimize

from cauxo import model, model_runs

VCM = 0.9
TANH_SCALE = 0.1
C_NODE = 13.8e-12


def tail(code, fine):
    return code * (model.UNIT_FINE if fine else model.UNIT_COARSE)


def pair_current(v, iss):
    """Output current of an ideal pair into xout, falling as xin rises."""
    return -iss * np.tanh((np.asarray(v) - VCM) / TANH_SCALE)


def tanh_i1(amplitude, iss):
    """Fundamental of the tanh pair, by quadrature and independent of the model's sum."""
    value, _ = integrate.quad(lambda phase: -pair_current(VCM + amplitude * math.sin(phase), iss)
                              * math.sin(phase), 0, 2 * math.pi, limit=200)
    return value / math.pi


def synthetic_fit(i1_of, gm_of, rloss=0.0, trip=0.345, amplitudes=None, corner="tt"):
    amplitudes = np.arange(1, 86) * 0.01 if amplitudes is None else amplitudes
    fit = model.CornerFit(corner=corner, vdd=1.8, temp=27.0, c1=C_NODE, c2=C_NODE, trip=trip,
                          amplitudes=amplitudes)
    for fine, code in model_runs.fit_codes():
        iss = tail(code, fine)
        fit.codes[(fine, code)] = model.CodeFit(fine=fine, code=code, rneg_ac=0.0, gm=gm_of(iss),
                                                rloss=rloss, i1=np.array([i1_of(a, iss) for a in amplitudes]))
    return fit


def tanh_fit(rloss=0.0, trip=0.345):
    sweep = np.linspace(0.0, 1.8, 721)

    def i1_of(amplitude, iss):
        return float(model.fundamental(sweep, pair_current(sweep, iss), VCM, [amplitude])[0])

    return synthetic_fit(i1_of, lambda iss: iss / TANH_SCALE, rloss=rloss, trip=trip)


# Loads and start

def test_coupling_matches_hand_value():
    # 13.8 pF a node and C0 3 pF at 16 MHz, worked by hand: 2.524e5 Ohm/S
    assert model.coupling(C_NODE, C_NODE) == pytest.approx(2.524e5, rel=2e-3)


def test_coupling_refuses_a_missing_capacitance():
    with pytest.raises(model.ModelError, match="C2"):
        model.coupling(C_NODE, 0.0)


def test_gate_amplitude_without_c0_is_current_over_node_admittance():
    current = 1e-9
    assert model.gate_from_motional(current, C_NODE, 2 * C_NODE, c0=1e-30) == pytest.approx(
        current / (model.OMEGA * C_NODE), rel=1e-9)


def test_thermal_current():
    lm = 14.1e-3
    assert model.thermal_current(lm, 27.0) == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / lm))
    with pytest.raises(model.ModelError, match="absolute zero"):
        model.thermal_current(lm, -300.0)


# Describing function

def test_fundamental_of_a_linear_transfer_is_gm_times_amplitude():
    sweep = np.linspace(0.0, 1.8, 361)
    gm = 1.2e-3
    i1 = model.fundamental(sweep, -gm * (sweep - VCM), VCM, [0.01, 0.2, 0.5])
    assert i1 == pytest.approx(gm * np.array([0.01, 0.2, 0.5]), rel=1e-9)


def test_fundamental_of_a_hard_limiter_is_four_over_pi():
    sweep = np.linspace(0.0, 1.8, 36001)
    iss = 100e-6
    i1 = model.fundamental(sweep, -iss * np.sign(sweep - VCM), VCM, [0.6], points=4096)
    assert i1[0] == pytest.approx(4 * iss / math.pi, rel=2e-3)


def test_fundamental_of_tanh_pair_matches_quadrature():
    sweep = np.linspace(0.0, 1.8, 1801)
    iss = 100e-6
    for amplitude in (0.02, 0.15, 0.4):
        value = model.fundamental(sweep, pair_current(sweep, iss), VCM, [amplitude])[0]
        assert value == pytest.approx(tanh_i1(amplitude, iss), rel=1e-3)


def test_fundamental_refuses_a_sine_outside_the_sweep():
    sweep = np.linspace(0.5, 1.3, 81)
    with pytest.raises(model.ModelError, match="leaves the sweep"):
        model.fundamental(sweep, -sweep, VCM, [0.5])


def test_fundamental_refuses_a_garbled_sweep():
    sweep = np.linspace(0.0, 1.8, 11)
    current = -sweep.copy()
    current[4] = np.nan
    with pytest.raises(model.ModelError, match="NaN"):
        model.fundamental(sweep, current, VCM, [0.1])
    with pytest.raises(model.ModelError, match="rise"):
        model.fundamental(sweep[::-1], -sweep, VCM, [0.1])


# Envelope

def test_linear_rneg_grows_exponentially():
    gm = 2e-3
    fit = synthetic_fit(lambda amplitude, iss: gm * amplitude, lambda iss: gm, trip=1.5)
    crystal = model.Crystal.from_cm(80.0, 7e-15)
    start = 1e-6
    calibration = model.calibrate(fit, crystal, 0, 1e6, start_amplitude=start)
    rate = (fit.k * gm - crystal.rm) / (2 * crystal.lm)
    when = calibration.times[200]
    assert calibration.amplitudes[200] == pytest.approx(start * math.exp(rate * when), rel=1e-6)


def test_hard_limiter_settles_where_rneg_equals_rm():
    iss = 310e-6
    rloss = 20.0
    rm = 80.0
    fit = synthetic_fit(lambda amplitude, iss: min(1e-2 * amplitude, 4 * iss / math.pi),
                        lambda iss: 1e-2, rloss=rloss, trip=5.0)
    # the loss scales with the describing-function transconductance, so it is Rloss / gm per siemens
    expected = (fit.k - rloss / 1e-2) * 4 * iss / math.pi / rm
    assert fit.steady_amplitude(31, 0, rm) == pytest.approx(expected, rel=1e-6)


def test_tanh_pair_settles_where_rneg_equals_rm():
    rloss = 15.0
    rm = 80.0
    iss = tail(10, 0)
    fit = tanh_fit(rloss=rloss, trip=5.0)
    gm = iss / TANH_SCALE
    expected = optimize.brentq(lambda a: (fit.k - rloss / gm) * tanh_i1(a, iss) / a - rm, 0.01, 0.84)
    assert fit.steady_amplitude(10, 0, rm) == pytest.approx(expected, rel=2e-3)

    # the envelope itself ends there, with a crystal quick enough to settle in the run
    crystal = model.Crystal(rm=rm, lm=85.8e-6, cm=1.3e-12)
    rate = fit.rate_table(10, 0, crystal)
    log_amplitude = model.step_log_amplitude(rate, math.log(1e-4), 200e-6, 4000)
    assert math.exp(log_amplitude) == pytest.approx(expected, rel=2e-3)


def test_code_too_weak_for_the_crystal_gives_no_amplitude():
    fit = tanh_fit(rloss=15.0)
    assert fit.steady_amplitude(1, 1, 80.0) == 0.0


def test_calibration_ends_one_code_above_the_trip():
    fit = tanh_fit(rloss=15.0)
    calibration = model.calibrate(fit, model.Crystal.from_cm(80.0, 7e-15), 3, 1e6)
    assert calibration.done and not calibration.weak
    assert calibration.amplitude > fit.trip
    assert fit.steady_amplitude(calibration.code - 1, calibration.fine, 80.0) < fit.trip
    assert 0 < calibration.startup_time < calibration.done_time


# Bad inputs

def test_negative_rm_fails():
    with pytest.raises(model.ModelError, match="rm = -80"):
        model.Crystal.from_cm(-80.0, 7e-15)
    fit = tanh_fit()
    with pytest.raises(model.ModelError, match="-5"):
        fit.steady_amplitude(10, 0, -5.0)
    with pytest.raises(model.ModelError, match="-5"):
        model.margin(fit, 10, 0, -5.0)


def test_fit_file_round_trip_and_missing_corner(tmp_path):
    path = tmp_path / "fit.json"
    model.write_fit(path, [tanh_fit()])
    again = model.load_fit(path, "tt")
    assert again.steady_amplitude(12, 0, 80.0) == pytest.approx(tanh_fit().steady_amplitude(12, 0, 80.0), rel=1e-5)
    with pytest.raises(model.FitError, match="no fit for corner 'ss_cold'.*holds tt"):
        model.load_fit(path, "ss_cold")


def test_fit_file_with_missing_code_or_field_fails(tmp_path):
    path = tmp_path / "fit.json"
    model.write_fit(path, [tanh_fit()])
    data = json.loads(path.read_text())
    data["corners"]["tt"]["codes"] = data["corners"]["tt"]["codes"][1:]
    path.write_text(json.dumps(data))
    with pytest.raises(model.FitError, match="codes missing \\(coarse 31"):
        model.load_fit(path, "tt")

    model.write_fit(path, [tanh_fit()])
    data = json.loads(path.read_text())
    del data["corners"]["tt"]["trip_amplitude_v"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.FitError, match="trip_amplitude_v"):
        model.load_fit(path, "tt")


def test_truncated_or_absent_fit_file_fails(tmp_path):
    path = tmp_path / "fit.json"
    model.write_fit(path, [tanh_fit()])
    path.write_text(path.read_text()[:500])
    with pytest.raises(model.FitError, match="not JSON"):
        model.load_fit(path, "tt")
    with pytest.raises(model.FitError, match="no fit file"):
        model.load_fit(tmp_path / "absent.json", "tt")


# Search twin against the cases of the logic bench

THRESHOLD_MV = 345.0


def run_plant(gain_mv_per_ua, tau_clocks, dwell, present=True, limit=60 * 4096):
    """The logic bench's plant around the twin; returns the twin and any timing fault."""
    twin = model.SearchTwin(dwell)
    amplitude = 0.0
    above = False
    first_above = -1
    faults = []
    state = (twin.code, twin.fine, twin.done, twin.weak)
    for cycle in range(1, limit + 1):
        sampled = above
        twin.clock(sampled)
        if first_above < 0 and sampled:
            first_above = cycle
        now = (twin.code, twin.fine, twin.done, twin.weak)
        if now != state:
            if twin.weak:
                if cycle != model.TIMEOUT_CLOCKS:
                    faults.append(f"weak at cycle {cycle}")
            else:
                since = cycle - first_above - 2
                if not (first_above > 0 and since > 0 and since % model.DWELL_CLOCKS[dwell] == 0):
                    faults.append(f"step at cycle {cycle}, first above at {first_above}")
            state = now
        if twin.stopped:
            break
        if present:
            target = gain_mv_per_ua * twin.tail_current * 1e6
            amplitude += (target - amplitude) * (1 - math.exp(-1 / tau_clocks))
        else:
            amplitude = 0.0
        above = amplitude > THRESHOLD_MV
    return twin, faults


@pytest.mark.parametrize("name, gain, tau, dwell, present, code, fine, done, weak", [
    ("normal", 4.0, 1.0, 0, True, 9, 0, True, False),
    ("slow dwell 64", 4.0, 12.0, 1, True, 9, 0, True, False),
    ("slow dwell 512", 4.0, 100.0, 2, True, 9, 0, True, False),
    ("slow dwell 4096", 4.0, 1000.0, 3, True, 9, 0, True, False),
    ("no crystal", 4.0, 1.0, 0, False, 31, 0, False, True),
    ("lossy crystal", 1.0, 1.0, 0, True, 31, 0, False, True),
    ("fine range", 20.0, 1.0, 0, True, 7, 1, True, False),
    ("fine boundary", 5.0, 1.0, 0, True, 28, 1, True, False),
    ("strong crystal", 200.0, 1.0, 0, True, 1, 1, True, False),
])
def test_twin_ends_as_the_logic_bench_expects(name, gain, tau, dwell, present, code, fine, done, weak):
    twin, faults = run_plant(gain, tau, dwell, present)
    assert (twin.code, int(twin.fine), twin.done, twin.weak) == (code, fine, done, weak), name
    assert faults == [], name


def test_twin_refuses_an_unknown_dwell():
    with pytest.raises(model.ModelError, match="dwell"):
        model.SearchTwin(4)


# Block-run helpers

def test_osc_crystal_is_read_from_the_deck():
    crystal = model_runs.osc_crystal()
    assert crystal.rm == pytest.approx(80.0)
    assert crystal.quality == pytest.approx(100, rel=0.1)


def test_spice_numbers():
    assert model_runs.spice_number("85.8u") == pytest.approx(85.8e-6)
    assert model_runs.spice_number("1.3p") == pytest.approx(1.3e-12)
    assert model_runs.spice_number("10Meg") == pytest.approx(1e7)
    with pytest.raises(model_runs.BlockRunError, match="not a SPICE number"):
        model_runs.spice_number("eighty")


def test_corner_outside_signoff_fails():
    with pytest.raises(model_runs.BlockRunError, match="SIGNOFF_CORNER"):
        model_runs.Corner({})


# Twin's modes against the same plant

def plant_run(twin, gain_of_clock, tau_clocks, clocks, dip=None, hysteresis=0.0):
    """The plant around a twin for a number of clocks; returns the per-clock (code, fine, done, weak).
    Like the detector, `above` rises past the threshold plus the hysteresis and falls at the
    threshold."""
    amplitude = 0.0
    above = False
    states = []
    for cycle in range(1, clocks + 1):
        sampled = above and not (dip is not None and dip[0] <= cycle < dip[1])
        twin.clock(sampled)
        states.append((twin.code, int(twin.fine), twin.done, twin.weak))
        target = gain_of_clock(cycle) * twin.tail_current * 1e6
        amplitude += (target - amplitude) * (1 - math.exp(-1 / tau_clocks))
        above = amplitude > THRESHOLD_MV + (0.0 if above else hysteresis)
    return states


def first_clock(states, condition):
    return next(index + 1 for index, state in enumerate(states) if condition(state))


def test_twin_warm_start_ends_in_three_dwells():
    cold = plant_run(model.SearchTwin(0), lambda cycle: 4.0, 1.0, 2000)
    warm = plant_run(model.SearchTwin(0, warm=True, start_code=9), lambda cycle: 4.0, 1.0, 2000)
    assert cold[-1] == warm[-1] == (9, 0, True, False)
    first_step = first_clock(warm, lambda state: state[0] != 31)
    assert first_clock(warm, lambda state: state[2]) - first_step == 3 * 8


@pytest.mark.parametrize("code, fine", [(0, 0), (31, 1), (7, 0), (0, 1)])
def test_twin_stale_warm_code_walks_cold(code, fine):
    cold = plant_run(model.SearchTwin(0), lambda cycle: 4.0, 1.0, 2000)
    warm = plant_run(model.SearchTwin(0, warm=True, start_code=code, start_fine=bool(fine)),
                     lambda cycle: 4.0, 1.0, 2000)
    assert warm == cold


def test_twin_warm_walk_goes_up_into_coarse():
    # calibrated at fine 27 (gain 5.2 puts fine 27, 67.5 uA, at 351 mV); the crystal now needs
    # about 85 uA, so the up-walk passes fine 31 into coarse 8 and ends at coarse 9
    states = plant_run(model.SearchTwin(0, warm=True, start_code=27, start_fine=True),
                       lambda cycle: 345.0 / 85.0 + 0.01, 1.0, 3000)
    assert states[-1] == (9, 0, True, False)
    assert (8, 0, False, False) in states


def test_twin_monitor_reports_a_stopped_crystal():
    twin = model.SearchTwin(0)
    states = plant_run(twin, lambda cycle: 4.0 if cycle < 1000 else 0.0, 1.0, 1000 + 17000)
    done_fell = first_clock(states[1000:], lambda state: not state[2]) + 1000
    weak = first_clock(states, lambda state: state[3])
    assert states[999] == (9, 0, True, False)
    assert done_fell - 1000 <= 3 * 8 + model.MONITOR_LOST_CLOCKS + 4
    assert weak - done_fell == model.TIMEOUT_CLOCKS - model.MONITOR_LOST_CLOCKS
    assert states[-1] == (31, 0, False, True)


def test_twin_ignores_a_one_dwell_dip():
    twin = model.SearchTwin(0)
    states = plant_run(twin, lambda cycle: 4.0, 1.0, 1500, dip=(1000, 1008))
    assert all(state == (9, 0, True, False) for state in states[900:])


def test_twin_bypass_holds_code_zero():
    states = plant_run(model.SearchTwin(0, bypass=True), lambda cycle: 4.0, 1.0, 3000)
    assert first_clock(states, lambda state: state[2]) == model.BYPASS_SETTLE_CLOCKS
    assert all(state[0] == 0 and state[1] == 0 and not state[3] for state in states)


def test_twin_refuses_an_unknown_start_code():
    with pytest.raises(model.ModelError, match="start code"):
        model.SearchTwin(0, warm=True, start_code=32)


def test_twin_steps_out_of_the_hysteresis_once():
    # coarse 10 gives 350 mV, inside 345 to 355 mV, so the walk ends there with above low
    states = plant_run(model.SearchTwin(0), lambda cycle: 3.5, 1.0, 3000, hysteresis=10.0)
    done_at = first_clock(states, lambda state: state[2])
    assert states[done_at - 1] == (10, 0, True, False)
    assert all(state == (11, 0, True, False) for state in states[done_at + 8:])
