import dataclasses
import math

import numpy as np
import pytest

from tsensor.model import decimator, loop

VBE = 0.70
ALPHA = 6.8


def circuit(mode=decimator.FAST, **changes):
    values = dict(mode=mode, vdd=1.2, temperature=300.0, c_vbe=0.26e-12, alpha=ALPHA, c_int1=5e-12,
                  c_x1=4e-12, c_level1=3e-12, gain1=1000.0, settle1=1e-4, c_in2=0.5e-12, c_int2=1e-12,
                  c_fb2=30e-15, c_x2=1.2e-12, c_level2=3.5e-12, gain2=1000.0, settle2=1e-4)
    values.update(changes)
    return loop.Parameters(**values)


def dvbe_for(mu, vbe=VBE, alpha=ALPHA):
    return mu * vbe / (alpha * (1 - mu))


def density(params, mu, cycles=100_000):
    return loop.simulate(params, VBE, dvbe_for(mu), cycles=cycles).bits.mean()


# IDEAL CHARGE BALANCE
@pytest.mark.parametrize("mode, bound", [(decimator.FAST, 2e-4), (decimator.HIGH_RESOLUTION, 2e-5)])
@pytest.mark.parametrize("mu", [0.27, 0.3637, 0.44])
def test_ideal_loop_gives_mu_within_the_sinc2_quantization(mode, bound, mu):
    result = loop.simulate(loop.ideal(circuit(mode)), VBE, dvbe_for(mu))
    assert result.bits.size == decimator.CYCLES[mode]
    assert abs(result.ratio - mu) < bound
    assert result.code == decimator.dout(decimator.sinc2_weights(result.bits, mode), mode)
    assert result.ratio == result.code / decimator.FULL_SCALE


def test_ideal_sets_every_error_term_aside():
    params = circuit(frontend_left=1e-3, charge_p=1e-15, charge_n=2e-16, noise_x1=1e-4, noise_vbe1=1e-5,
                     settle1_move=-1e-3)
    clean = loop.ideal(params)
    assert math.isinf(clean.gain1) and math.isinf(clean.gain2)
    assert clean.settle1 == clean.settle1_vbe == clean.settle2 == clean.frontend_left == clean.settle1_move == 0
    assert clean.charge_p == clean.charge_n == 0
    assert clean.noise_x1 == clean.noise_vbe1 == 0
    assert clean.alpha == params.alpha and clean.c_int1 == params.c_int1
    k = loop.coefficients(clean)
    assert k["eps1"] == k["eps2"] == 0 and k["g1"] == (1, 1) and k["g2"] == 1


def test_longer_run_has_no_code_but_its_bits():
    result = loop.simulate(circuit(), VBE, dvbe_for(0.3), cycles=1000)
    assert result.code is None and result.ratio is None
    assert result.bits.size == 1000


# LEAK OF THE FIRST INTEGRATOR
@pytest.mark.parametrize("mu", [0.28, 0.40])
def test_leak_shift_follows_the_design_expression(mu):
    params = circuit(gain1=25.0, gain2=math.inf, settle1=0.0, settle2=0.0)
    k = loop.coefficients(params)
    a1 = loop.a1(params, VBE, dvbe_for(mu)) * k["g1"][0]
    expected = k["eps1"] * (k["b2"] / (a1 * k["a2"])) * (0.5 - mu)
    shift = density(params, mu) - density(loop.ideal(params), mu)
    assert expected > 5e-4
    assert shift == pytest.approx(expected, rel=0.2)


def test_leak_shift_falls_to_zero_at_one_half_and_changes_sign_above():
    params = circuit(gain1=25.0)
    assert abs(loop.transfer(params, VBE, dvbe_for(0.5)) - 0.5) < 1e-4
    assert loop.transfer(params, VBE, dvbe_for(0.6)) < 0.6 < loop.transfer(loop.ideal(params), VBE, dvbe_for(0.6)) + 1e-12


# CHARGE LOST FROM THE FLOATING PLATES
@pytest.mark.parametrize("charge_p, charge_n", [(2e-15, 0.0), (0.0, 2e-15), (3e-15, 1e-15), (1e-15, 3e-15)])
def test_plate_loss_moves_the_density_by_the_design_expression(charge_p, charge_n):
    mu = 0.35
    params = loop.ideal(circuit())
    lossy = dataclasses.replace(params, charge_p=charge_p, charge_n=charge_n)
    dvbe = dvbe_for(mu)
    expected = (charge_p - charge_n) / (2 * params.c_vbe * (VBE + ALPHA * dvbe))
    shift = density(lossy, mu) - density(params, mu)
    assert abs(expected) > 2e-3
    assert shift == pytest.approx(expected, rel=0.05)
    # the p half losing more raises the density
    assert np.sign(shift) == np.sign(charge_p - charge_n)


# CLOSED FORM AGAINST THE LOOP
TERMS = {
    "leak": dict(gain1=40.0),
    "plates": dict(charge_p=1.5e-15),
    "settling": dict(settle1=0.05, settle1_vbe=0.05),
    "unequal settling": dict(settle1=0.01, settle1_vbe=0.03),
    "frontend": dict(frontend_left=1e-2),
    "second integrator": dict(gain2=30.0, settle2=0.05),
    "unsettled move": dict(settle1_move=0.02),
    "overshooting move": dict(settle1_move=-0.02),
    "all": dict(gain1=40.0, charge_p=1.5e-15, settle1=0.05, settle1_vbe=0.02, frontend_left=1e-2, gain2=3000.0),
}
SHIFTS = {"leak", "plates", "frontend", "unequal settling", "unsettled move", "overshooting move", "all"}


@pytest.mark.parametrize("term", TERMS)
def test_transfer_agrees_with_the_mean_density_of_a_long_run(term):
    mu, cycles = 0.33, 100_000
    params = dataclasses.replace(loop.ideal(circuit()), **TERMS[term])
    measured = density(params, mu, cycles)
    predicted = loop.transfer(params, VBE, dvbe_for(mu))
    # y1 stays within a few steps of zero, so the mean of the bits is within a few steps of
    # its limit over the run
    quantum = 5 / cycles
    assert abs(measured - predicted) < quantum
    if term in SHIFTS:
        assert abs(predicted - mu) > 20 * quantum
    else:
        assert abs(predicted - mu) < quantum


# SETTLING OF THE WHOLE PHASE-1 MOVE
def test_move_share_is_taken_from_the_move_since_the_reset_level():
    k = loop.coefficients(loop.ideal(circuit()))
    k["move1"] = 0.01
    # settled at 0.1 + 0.02 = 0.12 V, 0.17 V above the reset level of -0.05 V
    assert loop.integrate1(k, 0.02, 0.1, -0.05) == pytest.approx(0.12 - 0.01 * 0.17, abs=1e-12)
    # from a reset level above the state the output falls, and an unsettled share leaves it higher
    assert loop.integrate1(k, 0.02, 0.1, 0.3) == pytest.approx(0.12 + 0.01 * 0.18, abs=1e-12)
    k["move1"] = -0.01
    assert loop.integrate1(k, 0.02, 0.1, -0.05) == pytest.approx(0.12 + 0.01 * 0.17, abs=1e-12)


@pytest.mark.parametrize("mu", [0.30, 0.62])
def test_unsettled_move_pulls_the_density_towards_one_half_and_an_overshoot_pushes_it_away(mu):
    params = loop.ideal(circuit())
    ideal = loop.transfer(params, VBE, dvbe_for(mu))
    unsettled = loop.transfer(dataclasses.replace(params, settle1_move=1e-2), VBE, dvbe_for(mu))
    overshoot = loop.transfer(dataclasses.replace(params, settle1_move=-1e-2), VBE, dvbe_for(mu))
    towards = np.sign(0.5 - mu)
    assert towards * (unsettled - ideal) > 1e-4
    assert towards * (overshoot - ideal) < -1e-4
    # the same as a leak of m with every step m short, which moves nothing by itself
    k = loop.coefficients(params)
    leak = 1e-2 * k["b2"] / (loop.a1(params, VBE, dvbe_for(mu)) * (1 - 1e-2) * k["a2"])
    assert unsettled == pytest.approx((ideal + leak / 2) / (1 + leak), abs=1e-9)


def test_a_vbe_step_settling_short_raises_the_density():
    # mu0 = alpha dVBE / (alpha dVBE + (1 - s) VBE) / ... with s the VBE step's share left
    mu = 0.36
    params = loop.ideal(circuit())
    slow = dataclasses.replace(params, settle1_vbe=1e-2)
    shift = loop.transfer(slow, VBE, dvbe_for(mu)) - mu
    assert shift == pytest.approx(mu * (1 - mu) * 1e-2, rel=0.02)
    assert loop.transfer(dataclasses.replace(params, settle1=1e-2), VBE, dvbe_for(mu)) - mu == pytest.approx(-shift, rel=0.02)


def test_transfer_takes_arrays_over_temperature():
    mu = np.array([0.27, 0.35, 0.44])
    vbe = np.array([0.80, 0.73, 0.62])
    dvbe = mu * vbe / (ALPHA * (1 - mu))
    assert loop.transfer(loop.ideal(circuit()), vbe, dvbe) == pytest.approx(mu, abs=1e-12)


# NOISE
def noisy(scale):
    return circuit(noise_x1=200e-6 * scale, noise_x2=200e-6 * scale, noise_vbe1=20e-6 * scale,
                   noise_vbe2=20e-6 * scale)


def spread(params, conversions=60, seed=5):
    rng = np.random.default_rng(seed)
    return np.std([loop.simulate(params, VBE, dvbe_for(0.36), rng=rng).ratio for _ in range(conversions)])


def test_noise_with_a_fixed_seed_repeats():
    first = loop.simulate(noisy(1), VBE, dvbe_for(0.36), rng=np.random.default_rng(11))
    second = loop.simulate(noisy(1), VBE, dvbe_for(0.36), rng=np.random.default_rng(11))
    other = loop.simulate(noisy(1), VBE, dvbe_for(0.36), rng=np.random.default_rng(12))
    np.testing.assert_array_equal(first.y1, second.y1)
    assert first.code == second.code
    assert not np.array_equal(first.y1, other.y1)


def test_code_spread_scales_with_the_noise():
    small, large = spread(noisy(1)), spread(noisy(2))
    assert 1.5 < large / small < 2.6


def test_no_noise_without_a_generator():
    quiet = dataclasses.replace(noisy(1), noise_x1=0.0, noise_x2=0.0, noise_vbe1=0.0, noise_vbe2=0.0)
    np.testing.assert_array_equal(loop.simulate(noisy(1), VBE, dvbe_for(0.36)).y1,
                                  loop.simulate(quiet, VBE, dvbe_for(0.36)).y1)


def test_noise_per_cycle_grows_with_capacitance_and_temperature():
    base = circuit()
    assert loop.noise_y1(dataclasses.replace(base, temperature=600.0), 0) == pytest.approx(
        math.sqrt(2) * loop.noise_y1(base, 0), rel=1e-12)
    assert loop.noise_y1(base, 0) == pytest.approx(math.sqrt(4 * loop.BOLTZMANN * 300.0 * 4e-12) / 5e-12)


# REPLAY
@pytest.mark.parametrize("mode", [decimator.FAST, decimator.HIGH_RESOLUTION])
def test_replay_of_the_models_own_bits_gives_its_states(mode):
    params = circuit(mode, gain1=300.0, charge_p=2e-16, frontend_left=1e-4)
    rng = np.random.default_rng(3)
    vbe = VBE + 1e-4 * rng.standard_normal(decimator.CYCLES[mode])
    dvbe = dvbe_for(0.31) + 1e-5 * rng.standard_normal(decimator.CYCLES[mode])
    result = loop.simulate(params, vbe, dvbe, y1=0.01, y2=-0.02, first_bit=1, previous_bit=1, reset1=0.003,
                           rest1=3e-5, rest2=4e-6)
    y1, y2 = loop.replay(params, result.bits, vbe, dvbe, 0.01, -0.02, previous_bit=1, reset1=0.003,
                         rest1=3e-5, rest2=4e-6)
    np.testing.assert_array_equal(y1, result.y1)
    np.testing.assert_array_equal(y2, result.y2)


def test_replay_follows_the_bits_it_is_given():
    params = circuit()
    bits = np.zeros(256, int)
    bits[::3] = 1
    y1, _ = loop.replay(params, bits, VBE, dvbe_for(0.36), 0.0, 0.0)
    steps = np.diff(np.r_[0.0, y1])
    assert np.all(steps[bits == 1] < 0) and np.all(steps[bits == 0] > 0)


def test_input_step_signs():
    params = loop.ideal(circuit())
    dvbe = dvbe_for(0.36)
    a1 = loop.a1(params, VBE, dvbe)
    assert loop.input_step(params, VBE, dvbe, 1) == pytest.approx(a1 * (0.36 - 1))
    assert loop.input_step(params, VBE, dvbe, 0) == pytest.approx(a1 * 0.36)
    # Q1 rising between phase ends lowers the delta-VBE charge of a bs = 1 cycle's n plate
    assert loop.input_step(params, VBE, dvbe, 1, rest1=1e-3) > loop.input_step(params, VBE, dvbe, 1)


# GARBLED INPUT
@pytest.mark.parametrize("change, message", [
    (dict(gain1=-100.0), "gain1 must be positive"),
    (dict(gain2=0.0), "gain2 must be positive"),
    (dict(alpha=float("nan")), "alpha is not a number"),
    (dict(c_int1=0.0), "c_int1 must be positive"),
    (dict(settle1=1.0), "settle1 must be between -1 and 1"),
    (dict(settle1_move=-1.5), "settle1_move must be between -1 and 1"),
    (dict(settle1_move=float("nan")), "settle1_move is not a number"),
    (dict(frontend_left=1.0), "frontend_left must be below one"),
    (dict(c_x1=-1e-12), "c_x1 must be finite and not negative"),
    (dict(charge_p=float("inf")), "charge_p must be finite"),
    (dict(vdd="1.2"), "vdd must be a number"),
    (dict(mode=3), "unknown mode"),
])
def test_garbled_parameters_are_refused(change, message):
    with pytest.raises(ValueError, match=message):
        circuit(**change)


def test_garbled_front_end_is_refused():
    params = circuit()
    with pytest.raises(loop.ModelError, match="not finite"):
        loop.simulate(params, np.r_[VBE, np.nan, np.full(254, VBE)], 0.05)
    with pytest.raises(loop.ModelError, match="one value for each of 256 cycles"):
        loop.simulate(params, np.full(255, VBE), 0.05)
    with pytest.raises(loop.ModelError, match="must be positive"):
        loop.simulate(params, VBE, -0.05)
    with pytest.raises(loop.ModelError, match="cycles must be a positive whole number"):
        loop.simulate(params, VBE, 0.05, cycles=0)
    with pytest.raises(loop.ModelError, match="rng must be a numpy Generator"):
        loop.simulate(params, VBE, 0.05, rng=7)
    with pytest.raises(loop.ModelError, match="y1 is not finite"):
        loop.simulate(params, VBE, 0.05, y1=float("nan"))
    with pytest.raises(loop.ModelError, match="params must be Parameters"):
        loop.simulate({"mode": 0}, VBE, 0.05)


def test_garbled_bitstream_is_refused():
    params = circuit()
    with pytest.raises(loop.ModelError, match="one value for each of 256 cycles"):
        loop.replay(params, np.zeros(256, int), np.full(200, VBE), 0.05, 0.0, 0.0)
    with pytest.raises(loop.ModelError, match="non-empty"):
        loop.replay(params, [], VBE, 0.05, 0.0, 0.0)
    with pytest.raises(loop.ModelError, match="0 or 1"):
        loop.replay(params, np.full(256, 2), VBE, 0.05, 0.0, 0.0)
    with pytest.raises(loop.ModelError, match="previous_bit must be 0 or 1"):
        loop.replay(params, np.zeros(256, int), VBE, 0.05, 0.0, 0.0, previous_bit=5)
    with pytest.raises(loop.ModelError, match="shape"):
        loop.transfer(params, [0.7, 0.7], [0.05])
    with pytest.raises(loop.ModelError, match="no front-end values"):
        loop.transfer(params, [], [])
