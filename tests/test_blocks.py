# ----------------------------------------------------------------------------
# test_blocks.py  Fits and readers of the model parameter runs
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from blocks import (PERIOD, Failed, branch, capacitance, complex_columns, device, gm_table,  # noqa: E402
                    charge_time, dac1_timing, first_integrator, leak, node_capacitance, noise, ota_fit, peak,
                    probe, read_printed, slope_at_zero, spike_fit, states)

FREQUENCY = numpy.logspace(1, 9, 81)


def single_pole(gain, pole, second=None):
    ratio = gain / (1 + 1j * FREQUENCY / pole)
    if second:
        ratio /= 1 + 1j * FREQUENCY / second
    return ratio


# ----------------------------------------------------------------------------
# OTA fit
# ----------------------------------------------------------------------------

def test_single_pole():
    gain, pole, error = ota_fit(FREQUENCY, single_pole(1250, 90e3))
    assert gain == pytest.approx(1250)
    assert pole == pytest.approx(90e3, rel=1e-6)
    assert error == pytest.approx(0, abs=0.01)


def test_second_pole_shows_as_phase_error():
    upper = 1 / (2 * math.pi * PERIOD)
    _, pole, error = ota_fit(FREQUENCY, single_pole(1250, 90e3, second=100e6))
    assert pole == pytest.approx(90e3, rel=0.01)
    assert error == pytest.approx(-math.degrees(math.atan(upper / 100e6)), abs=0.5)


def test_inverted_ota_fails():
    with pytest.raises(Failed, match="positive"):
        ota_fit(FREQUENCY, -single_pole(1250, 90e3))


def test_flat_response_fails():
    with pytest.raises(Failed, match="3 dB"):
        ota_fit(FREQUENCY, numpy.full(len(FREQUENCY), 1250 + 0j))


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

def test_capacitance_keeps_its_sign():
    voltage = numpy.full(len(FREQUENCY), 0.3 - 0.1j)
    current = 2j * math.pi * FREQUENCY * 4e-12 * voltage
    assert capacitance(FREQUENCY, current, voltage, 1e6) == pytest.approx(4e-12)
    assert capacitance(FREQUENCY, -current, voltage, 1e6) == pytest.approx(-4e-12)


def test_resistor_and_capacitor_of_the_branch():
    node = 1 / (1 / 12.9e3 + 2j * math.pi * FREQUENCY * 1e-12)
    resistance, capacitor = branch(FREQUENCY, node, 1e6)
    assert resistance == pytest.approx(12.9e3)
    assert capacitor == pytest.approx(1e-12)


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(Failed, match="outside"):
        capacitance(FREQUENCY, FREQUENCY * 1j, numpy.ones(len(FREQUENCY)), 5e9)


# ----------------------------------------------------------------------------
# DC states, gm and leak
# ----------------------------------------------------------------------------

def test_states():
    # DAC1 draws 2I from sump at +1 and nothing at -1, its CM source adds I
    high = [0.2, 10e-6, -10e-6, -2.8e-6]
    low = [-0.2, -10e-6, 10e-6, 2.8e-6]
    found = states(high, low)
    assert found["r_in"] == pytest.approx(20e3)
    assert found["i1"] == pytest.approx(-10e-6)
    assert found["i2"] == pytest.approx(-2.8e-6)


def test_gm_table_and_slope():
    x1 = numpy.linspace(-0.2, 0.2, 41)
    current = 5e-6 * numpy.tanh(x1 / 0.2)
    table = gm_table(x1, current + 1e-6, -current + 1e-6)
    assert table[:, 1] == pytest.approx(current)
    assert slope_at_zero(table) == pytest.approx(25e-6, rel=0.01)


def test_falling_gm_fails():
    x1 = numpy.linspace(-0.2, 0.2, 41)
    with pytest.raises(Failed, match="rise"):
        gm_table(x1, -25e-6 * x1, 25e-6 * x1)


def test_short_gm_sweep_fails():
    x1 = numpy.linspace(-0.1, 0.1, 41)
    with pytest.raises(Failed, match="spans"):
        gm_table(x1, 25e-6 * x1, -25e-6 * x1)


def test_leak():
    x2 = numpy.array([-0.05, 0.0, 0.05])
    assert leak(x2, -0.4e-6 * x2 / 2 - 2.8e-6, 0.4e-6 * x2 / 2 + 2.8e-6) == pytest.approx(0.4e-6)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

NOISE = """inoise_total = 5.0000000000e-05
inoise_total_n.xdut.xbias.xrf1.nr1 = 4.0000000000e-05
inoise_total_n.xdut.xbias.xrf1.nr1_body thermal noise = 4.0000000000e-05
inoise_total_n.xdut.xint1.xcore.xamp.xm1.nsg13_lv_nmos = 3.0000000000e-05
inoise_total_n.xdut.xint1.xcore.xamp.xm1.nsg13_lv_nmos_flicker = 2.0000000000e-05
inoise_total_rref = 0.0000000000e+00
inoise_total_rref_thermal = 0.0000000000e+00
onoise_total = 1.0000000000e-02
"""


def test_noise_shares(tmp_path):
    (tmp_path / "noise.txt").write_text(NOISE)
    total, shares = noise(read_printed(tmp_path / "noise.txt"))
    assert total == pytest.approx(5e-5)
    assert shares == pytest.approx({"n.xdut.xbias.xrf1.nr1": 0.64,
                                    "n.xdut.xint1.xcore.xamp.xm1.nsg13_lv_nmos": 0.36,
                                    "rref": 0.0})
    assert device("n.xdut.xbias.xrf1.nr1") == "xbias.xrf1"
    assert device("rref") == "rref"


def test_missing_contribution_fails(tmp_path):
    (tmp_path / "noise.txt").write_text(NOISE.replace("3.0000000000e-05\n", "1.0000000000e-05\n", 1))
    with pytest.raises(Failed, match="add up"):
        noise(read_printed(tmp_path / "noise.txt"))


def test_garbled_print_fails(tmp_path):
    (tmp_path / "noise.txt").write_text(NOISE + "inoise_total_x = nan(\n")
    with pytest.raises(Failed, match="unparsed"):
        read_printed(tmp_path / "noise.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(Failed, match="inoise_total"):
        noise(read_printed(tmp_path / "empty.txt"))
    with pytest.raises(Failed, match="not written"):
        read_printed(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_complex_columns(tmp_path):
    values = numpy.column_stack([FREQUENCY, numpy.full(81, 2.0), FREQUENCY, numpy.full(81, -3.0)])
    numpy.savetxt(tmp_path / "ac.txt", values)
    frequency, columns = complex_columns(tmp_path / "ac.txt", 1)
    assert columns[:, 0] == pytest.approx(numpy.full(81, 2 - 3j))


def test_missing_or_garbled_wrdata_fails(tmp_path):
    with pytest.raises(Failed, match="not written"):
        complex_columns(tmp_path / "ac.txt", 1)
    numpy.savetxt(tmp_path / "short.txt", numpy.column_stack([FREQUENCY, FREQUENCY]))
    with pytest.raises(Failed, match="columns"):
        complex_columns(tmp_path / "short.txt", 1)
    (tmp_path / "text.txt").write_text("1e3 1 1e3 oops\n")
    with pytest.raises(ValueError):
        complex_columns(tmp_path / "text.txt", 1)


# ----------------------------------------------------------------------------
# Step and probes
# ----------------------------------------------------------------------------

def test_peak_keeps_its_sign():
    time = numpy.linspace(0, 18e-9, 1801)
    after = numpy.clip(time - 2e-9, 0, None)
    signal = 0.6 + 0.05 * (after / 1e-9) * numpy.exp(1 - after / 1e-9)
    assert peak(time, signal, 2e-9, 18e-9) == pytest.approx(0.05, rel=1e-3)
    assert peak(time, 1.2 - signal, 2e-9, 18e-9) == pytest.approx(-0.05, rel=1e-3)


def test_stopped_transient_fails():
    time = numpy.linspace(0, 9e-9, 901)
    with pytest.raises(Failed, match="stopped"):
        peak(time, numpy.zeros(901), 2e-9, 18e-9)


def test_probe():
    text = "Xbias vdd vss vref\n+ d1tail sump sumn bias\nXint1 vdd vss inp inn sump sumn integrator1\n"
    found = probe(text, "Xbias", 4, "sump", "m1p").splitlines()
    assert found[0] == "Xbias vdd vss vref d1tail sump_m1p sumn bias"
    assert found[1] == "Vm1p sump_m1p sump 0"
    assert found[2].startswith("Xint1")
    with pytest.raises(Failed, match="not on"):
        probe(text, "Xbias", 5, "sump", "m1p")
    with pytest.raises(Failed, match="no instance"):
        probe(text, "Xgmc", 4, "x2p", "gp")


# ----------------------------------------------------------------------------
# x2 node
# ----------------------------------------------------------------------------

def x2_node(capacitance, r_z=12.8e3, c2=1e-12, g_out=0.4e-6):
    omega = 2 * math.pi * FREQUENCY
    return 1 / (1j * omega * capacitance + g_out + 1 / (r_z + 1 / (1j * omega * c2)))


def test_node_capacitance_known():
    assert node_capacitance(FREQUENCY, x2_node(0.2e-12), 12.8e3, 1e-12, 0.4e-6, 50e6) == pytest.approx(0.2e-12, rel=1e-3)


def test_node_capacitance_scales():
    small = node_capacitance(FREQUENCY, x2_node(0.1e-12), 12.8e3, 1e-12, 0.4e-6, 50e6)
    large = node_capacitance(FREQUENCY, x2_node(0.2e-12), 12.8e3, 1e-12, 0.4e-6, 50e6)
    assert large == pytest.approx(2 * small, rel=1e-3)


def test_node_capacitance_outside_sweep_fails():
    with pytest.raises(Failed):
        node_capacitance(FREQUENCY, x2_node(0.2e-12), 12.8e3, 1e-12, 0.4e-6, 5e9)


# ----------------------------------------------------------------------------
# First integrator after the DAC edges
# ----------------------------------------------------------------------------

LOOP = {"ota_pole_hz": 100e3, "ota_gain": 1250.0, "c1": 4e-12, "c_sum": 0.2e-12, "r_in": 20e3, "i1": -10e-6}


def step_run(spike=(0.02, 0.3e-9, 1.5e-9), lasting=1e-3):
    """x1 of a step run whose transient is known: the model's integrator, a spike and a lasting step."""
    time = numpy.arange(0, 20e-9, 10e-12)
    shape = numpy.clip((numpy.abs(time - 6.5e-9) - 4.5e-9) / 0.1e-9, -1, 1)
    x1 = first_integrator(LOOP, time, 2 * LOOP["i1"] * (shape - shape[0]))
    amplitude, rise, fall = spike
    for edge, change in ((2.05e-9, -2), (11.05e-9, 2)):
        after = numpy.clip(time - edge, 0, None)
        on = time > edge
        x1 = x1 + change * on * (amplitude * (numpy.exp(-after / fall) - numpy.exp(-after / rise)) + lasting / 2)
    return time, x1, shape


def test_integrator_ramps_at_the_dac_current_over_c1():
    time = numpy.arange(0, 40e-9, 10e-12)
    current = numpy.where(time > 2e-9, 20e-6, 0.0)
    x1 = first_integrator(LOOP, time, current)
    slope = numpy.polyfit(time[time > 20e-9], x1[time > 20e-9], 1)[0]
    # the summing node sits at the slope over the gain-bandwidth, and R_in takes that much
    bandwidth = 2 * math.pi * 1250 * 100e3
    assert slope == pytest.approx(20e-6 / 4e-12 / (1 + 1 / (20e3 * 4e-12 * bandwidth)), rel=0.002)
    # the one-pole OTA lags by its slope over the gain-bandwidth
    lag = slope * (time[-1] - 2e-9) - x1[-1]
    assert lag == pytest.approx(slope / bandwidth, rel=0.1)


def test_spike_and_lasting_step_are_found():
    time, x1, shape = step_run()
    found = spike_fit(time, x1, shape, LOOP)
    # 1 mV after a whole edge is the slope change, 4 I1 / C1, for 0.1 ns
    assert found["dac1_shift"] == pytest.approx(1e-3 * 4e-12 / (4 * 10e-6), rel=0.1)
    after = numpy.linspace(0, 10e-9, 10001)
    peak = 2 * 0.02 * numpy.max(numpy.exp(-after / 1.5e-9) - numpy.exp(-after / 0.3e-9))
    assert found["spike_peak"] == pytest.approx(peak + 1e-3, rel=0.05)
    assert found["spike_residual"] < 0.02 * found["spike_peak"]


def test_lasting_step_keeps_its_sign():
    time, x1, shape = step_run(lasting=-1e-3)
    assert spike_fit(time, x1, shape, LOOP)["dac1_shift"] == pytest.approx(-1e-10, rel=0.1)


def test_step_run_with_one_edge_fails():
    time, x1, shape = step_run()
    with pytest.raises(Failed, match="twice"):
        spike_fit(time, x1, numpy.minimum(shape, shape[0]) * 0 + numpy.where(time > 2e-9, -1.0, 1.0), LOOP)


def test_step_run_that_fits_no_exponentials_fails():
    time, x1, shape = step_run()
    noisy = x1 + 0.05 * numpy.random.default_rng(3).standard_normal(len(time))
    with pytest.raises(Failed, match="exponentials"):
        spike_fit(time, noisy, shape, LOOP)


# ----------------------------------------------------------------------------
# DAC1 timing in the step run
# ----------------------------------------------------------------------------

def quantizer_step_run(first=0.35e-9, second=0.45e-9, settle=None):
    """Clock over the supply and DAC1's differential current, turning at the given times after each fall."""
    time = numpy.arange(0, 18.5e-9, 5e-12)
    high = ((time > 0.55e-9) & (time < 3.05e-9)) | ((time > 8.05e-9) & (time < 10.55e-9))
    clock = high.astype(float)
    current = numpy.full(len(time), 20e-6)
    current[time > 3.05e-9 + first] = -20e-6
    current[time > 10.55e-9 + second] = 20e-6
    if settle:
        # a ramp over 200 ps centred on the same times delivers the same charge
        current = numpy.interp(time, [0, 3.05e-9 + first - 0.1e-9, 3.05e-9 + first + 0.1e-9,
                                      10.55e-9 + second - 0.1e-9, 10.55e-9 + second + 0.1e-9, 20e-9],
                               [20e-6, 20e-6, -20e-6, -20e-6, 20e-6, 20e-6])
    return time, current, clock


def test_charge_time_of_a_step_is_its_edge():
    time = numpy.arange(0, 10e-9, 1e-12)
    current = numpy.where(time > 4.2e-9, 1.0, -1.0)
    assert charge_time(time, current, 1e-9, 9e-9) == pytest.approx(4.2e-9, abs=2e-12)


def test_dac1_timing_after_each_falling_edge():
    time, current, clock = quantizer_step_run()
    found = dac1_timing(time, current, clock)
    assert found["dac1_after_fall_down"] == pytest.approx(0.35e-9, abs=6e-12)
    assert found["dac1_after_fall_up"] == pytest.approx(0.45e-9, abs=6e-12)


def test_dac1_timing_reads_charge_not_shape():
    time, current, clock = quantizer_step_run(settle=True)
    found = dac1_timing(time, current, clock)
    assert found["dac1_after_fall_down"] == pytest.approx(0.35e-9, abs=6e-12)
    assert found["dac1_after_fall_up"] == pytest.approx(0.45e-9, abs=6e-12)


def test_dac1_that_does_not_flip_fails():
    time, current, clock = quantizer_step_run()
    with pytest.raises(Failed, match="does not turn down"):
        dac1_timing(time, numpy.full(len(time), 20e-6), clock)


def test_dac1_turning_the_wrong_way_fails():
    time, current, clock = quantizer_step_run()
    # the current first moves further from zero instead of through it
    with pytest.raises(Failed, match="does not turn down"):
        dac1_timing(time, 40e-6 - current, clock)


def test_step_run_clock_must_fall_twice():
    time, current, clock = quantizer_step_run()
    with pytest.raises(Failed, match="falls 1 times"):
        dac1_timing(time, current, numpy.where(time < 8e-9, clock, 0.0))
