import numpy as np
import pytest

from yucca.measure import MeasureError, impedance, lockin, minimum_phase, phase_margin, settle_time, thd_dbc

F = 31.6e3


def uneven_time(stop, count=6000, seed=7):
    """A transient's time axis: steps of uneven length, as ngspice takes them."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_lockin_amplitude_and_phase():
    t = uneven_time(20 / F)
    x = 0.05 * np.cos(2 * np.pi * F * t - np.radians(30)) + 0.6
    a = lockin(t, x, F, 5 / F, 10)
    assert abs(a) == pytest.approx(0.05, rel=2e-3)
    assert np.degrees(np.angle(a)) == pytest.approx(-30, abs=0.2)


def test_impedance_phase_sign_and_magnitude():
    t = uneven_time(20 / F)
    current = 1e-6 * np.sin(2 * np.pi * F * t)
    voltage = 50e3 * 1e-6 * np.sin(2 * np.pi * F * t - np.pi / 4)
    z = impedance(t, voltage, current, F, 4 / F, 10)
    assert abs(z) == pytest.approx(50e3, rel=2e-3)
    assert np.degrees(np.angle(z)) == pytest.approx(-45, abs=0.2)
    swapped = impedance(t, current, voltage, F, 4 / F, 10)
    assert np.degrees(np.angle(swapped)) == pytest.approx(45, abs=0.2)


def test_lockin_refuses_a_window_outside_the_run():
    t = uneven_time(5 / F)
    with pytest.raises(MeasureError):
        lockin(t, np.sin(2 * np.pi * F * t), F, 2 / F, 10)


def test_lockin_refuses_garbled_input():
    t = uneven_time(20 / F)
    x = np.sin(2 * np.pi * F * t)
    x[100] = np.nan
    with pytest.raises(MeasureError):
        lockin(t, x, F, 2 / F, 10)
    with pytest.raises(MeasureError):
        lockin(t[::-1], x, F, 2 / F, 10)
    with pytest.raises(MeasureError):
        lockin(t, x[:-3], F, 2 / F, 10)


def test_thd_of_a_known_third_harmonic():
    t = uneven_time(20 / F, 20000)
    w = 2 * np.pi * F
    one = np.sin(w * t) + 0.01 * np.sin(3 * w * t)
    two = np.sin(w * t) + 0.02 * np.sin(3 * w * t) + 0.3
    assert thd_dbc(t, one, F, 5 / F, 10) == pytest.approx(-40, abs=0.1)
    assert thd_dbc(t, two, F, 5 / F, 10) == pytest.approx(-33.98, abs=0.1)
    assert thd_dbc(t, np.sin(w * t), F, 5 / F, 10) < -80


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 100e-6, 20001)
    x = np.where(t < 10e-6, 0.0, 1 - np.exp(-(t - 10e-6) / 5e-6))
    expected = 5e-6 * np.log(1 / 0.01)
    assert settle_time(t, x, 10e-6, 0.01, final=1.0) == pytest.approx(expected, rel=1e-3)
    falling = 1 - x
    assert settle_time(t, falling, 10e-6, 0.01, final=0.0) == pytest.approx(expected, rel=1e-3)


def test_settle_time_fails_when_never_settled():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        settle_time(t, np.sin(2 * np.pi * 5e3 * t), 0, 1e-3, final=0.0)
    with pytest.raises(MeasureError):
        settle_time(t, t, 0, 0.0)


FREQUENCY = np.logspace(2, 9, 141)
S = 2j * np.pi * FREQUENCY
W = 2 * np.pi


def test_phase_margin_of_an_integrator_with_one_pole():
    loop = 1e7 / S / (1 + S / (W * 1e7))
    margin, crossing = phase_margin(FREQUENCY, loop)
    expected_crossing = 1.5722e6
    assert crossing == pytest.approx(expected_crossing, rel=5e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(expected_crossing / 1e7)), abs=0.1)


def test_phase_margin_of_three_real_poles():
    loop = 1e3 / ((1 + S / (W * 1e3)) * (1 + S / (W * 1e6)) * (1 + S / (W * 3e6)))
    margin, crossing = phase_margin(FREQUENCY, loop)
    phase = -np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 1e6) + np.arctan(crossing / 3e6))
    assert margin == pytest.approx(180 + phase, abs=0.2)
    assert 30 < margin < 45


def test_phase_margin_fails_on_an_unstable_open_loop():
    unstable = 1e3 / ((S / (W * 1e3) - 1) * (1 + S / (W * 1e6)))
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, unstable)
    right_half_plane = 1e3 / ((1 - S / (W * 1e4)) * (1 + S / (W * 1e2)) * (1 + S / (W * 1e7)))
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, right_half_plane)


def test_phase_margin_fails_on_positive_feedback_and_garbled_input():
    loop = 1e3 / ((1 + S / (W * 1e3)) * (1 + S / (W * 1e6)))
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, -loop)
    broken = loop.copy()
    broken[20] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, broken)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, loop / 1e4)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY[:10], loop[:10])


def test_minimum_phase_of_a_double_integrator_with_a_zero():
    loop = (W * 3e5 / S + (W * 1e5) ** 2 * 5 / S**2) / (1 + S / (W * 2e7))
    exact = np.degrees(np.unwrap(np.angle(loop)))
    assert np.max(np.abs(minimum_phase(FREQUENCY, loop) - exact)) < 2


# the port loop's shape at alpha 0.7: below 1 at the lowest frequency, up through 1 above a zero, down through 1
# again at megahertz (architecture, Benches: the port loop's gain at low frequency)
def rising_loop(first_pole):
    return 0.86 * (1 + S / (W * 2e3)) / (first_pole * (1 + S / (W * 1e6)) * (1 + S / (W * 2e7)))


def test_phase_margin_of_a_loop_that_starts_below_one():
    loop = rising_loop(1 + S / (W * 2e4))
    margin, crossing = phase_margin(FREQUENCY, loop)
    magnitude = np.abs(loop)
    downward = FREQUENCY[np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]]
    assert crossing == pytest.approx(downward, rel=0.15)
    phase = np.degrees(np.angle(0.86 * (1 + 1j * crossing / 2e3) / ((1 + 1j * crossing / 2e4) * (1 + 1j * crossing / 1e6) * (1 + 1j * crossing / 2e7))))
    assert margin == pytest.approx(180 + phase, abs=0.3)
    assert 45 < margin < 90


def test_phase_margin_reads_the_upward_crossing():
    # gain 0.2 at DC, up through 1 at 2 kHz on a double zero with 104 degrees of lead, down through 1 at 20 MHz with
    # about 90 degrees of lag: the least margin, 76 degrees, lies at the upward crossing
    def loop(s):
        return 0.2 * (1 + s / (W * 1e3)) ** 2 / ((1 + s / (W * 1e4)) ** 2 * (1 + s / (W * 1e6)) * (1 + s / (W * 1e8)))

    margin, crossing = phase_margin(FREQUENCY, loop(S))
    assert crossing == pytest.approx(2.05e3, rel=0.02)
    assert margin == pytest.approx(180 - np.degrees(np.angle(loop(2j * np.pi * crossing))), abs=0.3)
    assert margin < 80


def test_phase_margin_fails_on_a_right_half_plane_pole_below_one_at_dc():
    # DC gain 0.86, the pole at 20 kHz in the right half-plane: its lead is 0.6 degrees at 100 Hz and grows above
    with pytest.raises(MeasureError, match="not stable"):
        phase_margin(FREQUENCY, rising_loop(1 - S / (W * 2e4)))


def test_phase_margin_refuses_a_loop_that_never_reaches_one():
    with pytest.raises(MeasureError, match="never reaches 1"):
        phase_margin(FREQUENCY, 0.86 / ((1 + S / (W * 2e4)) * (1 + S / (W * 1e6))))


def test_phase_margin_needs_a_decade_above_the_last_crossing():
    loop = 1e7 / S / (1 + S / (W * 1e7))
    with pytest.raises(MeasureError, match="short of a decade"):
        phase_margin(FREQUENCY[FREQUENCY < 1e7], loop[FREQUENCY < 1e7])


# the differentiator's integrator loop at ff, 1.32 V, -10 C, alpha 0.7 (design notes, Benches): two states with
# leak poles near 15 Hz and 1e7 of DC gain; read from VH alone, a share 1.6/K(0) of the return through VR closes a
# second, positive loop, and the opened copy has a pole in the right half-plane near 4 Hz
LOW = np.logspace(-1, 9, 201)


def integrator_pair(s):
    leak = W * 15
    states = (W * 3e5 * (s + leak) + (W * 1e5) ** 2) / (s + leak) ** 2
    return states / ((1 + s / (W * 5e6)) * (1 + s / (W * 2e7)))


def test_phase_margin_refuses_a_loop_read_with_a_share_of_its_return_closed():
    loop = integrator_pair(2j * np.pi * LOW)
    share = 1.6 / integrator_pair(0)
    with pytest.raises(MeasureError, match="sign"):
        phase_margin(LOW, loop / (1 - share * loop))


def test_phase_margin_of_the_integrator_pair_read_at_its_input():
    margin, crossing = phase_margin(LOW, integrator_pair(2j * np.pi * LOW))
    assert margin == pytest.approx(180 - abs(np.degrees(np.angle(integrator_pair(2j * np.pi * crossing)))), abs=0.2)
    assert 70 < margin < 85
