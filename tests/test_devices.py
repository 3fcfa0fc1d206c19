import numpy as np
import pytest

from acsent import cache as results
from acsent import devices
from acsent.devices import (DeviceFit, DeviceSet, fit_alpha_power, fit_saturation, fold_from_sweeps, interpolate_fold,
                            signed_fit)
from acsent.errors import AcsentError
from acsent.simulate import Corner



DRIVE = np.linspace(0.25, 0.45, 41)
# every lattice point differs, so a wrong corner shows
FOLDS = {(1, 0): 0.70, (0, 1): 0.95, (2, 0): 0.55, (1, 1): 0.66, (0, 2): 0.90}


def test_fit_recovers_known_parameters():
    current = 150e-6 * (DRIVE - 0.18) ** 1.6
    values, errors, worst = fit_alpha_power(DRIVE, current)
    assert values["k"] == pytest.approx(150e-6, rel=1e-4)
    assert values["vth"] == pytest.approx(0.18, abs=1e-5)
    assert values["alpha"] == pytest.approx(1.6, rel=1e-4)
    assert worst < 1e-4
    assert all(e < 1e-3 * abs(values[name]) + 1e-9 for name, e in errors.items())


def test_fit_counts_fins():
    values, _, _ = fit_alpha_power(DRIVE, 3 * 90e-6 * (DRIVE - 0.2) ** 1.3, fins=3)
    assert values["k"] == pytest.approx(90e-6, rel=1e-4)


def test_fit_gives_standard_errors_that_grow_with_noise():
    rng = np.random.default_rng(7)
    clean = 120e-6 * (DRIVE - 0.17) ** 1.8
    noisy = clean * (1 + 0.02 * rng.standard_normal(DRIVE.size))
    _, quiet, _ = fit_alpha_power(DRIVE, clean * (1 + 0.002 * rng.standard_normal(DRIVE.size)))
    values, loud, worst = fit_alpha_power(DRIVE, noisy)
    assert loud["vth"] > 3 * quiet["vth"]
    assert values["vth"] == pytest.approx(0.17, abs=5 * loud["vth"])
    assert 0.02 < worst < 0.1


def test_bad_sweeps_fail():
    current = 100e-6 * (DRIVE - 0.2) ** 1.5
    with pytest.raises(AcsentError, match="four or more"):
        fit_alpha_power(DRIVE[:3], current[:3])
    with pytest.raises(AcsentError, match="four or more"):
        fit_alpha_power(DRIVE, current[:-1])
    with pytest.raises(AcsentError, match="not a number"):
        fit_alpha_power(DRIVE, np.where(DRIVE > 0.3, np.nan, current))
    with pytest.raises(AcsentError, match="not positive"):
        fit_alpha_power(DRIVE, -current)


def test_p_threshold_keeps_its_sign_and_drives_by_magnitude():
    fit = DeviceFit("L", "p", -0.2, 2.0, 100e-6, 0, 0, 0, 0.25, 0.45, 0.35, 0)
    assert fit.current(0.4, 2) == pytest.approx(2 * 100e-6 * 0.2 ** 2)
    assert fit.current(0.15) == 0.0


def test_fold_is_the_geometric_mean_ratio_with_both_extremes():
    single = np.array([1.0, 2.0, 4.0])
    for ratio in ([0.9, 0.8, 0.6], [0.6, 0.8, 0.9]):
        factor, lowest, highest = fold_from_sweeps(single, single * np.array(ratio))
        assert factor == pytest.approx((0.9 * 0.8 * 0.6) ** (1 / 3))
        assert (lowest, highest) == pytest.approx((0.6, 0.9))
    with pytest.raises(AcsentError):
        fold_from_sweeps(single, single[:2])
    with pytest.raises(AcsentError):
        fold_from_sweeps(single, np.array([1.0, 0.0, 2.0]))


def reciprocal(*pairs):
    return 1 / sum(weight / ({(0, 0): 1.0, **FOLDS}[corner]) for weight, corner in pairs)


@pytest.mark.parametrize("below, above, expected", [
    (1, 0, 0.70), (0, 1, 0.95), (2, 0, 0.55), (1, 1, 0.66), (0, 2, 0.90), (0, 0, 1.0),
    # off the lattice in both counts, first triangle
    (0.25, 0.5, reciprocal((0.25, (0, 0)), (0.25, (1, 0)), (0.5, (0, 1)))),
    # off the lattice in both counts, middle triangle
    (0.75, 0.5, reciprocal((0.5, (1, 0)), (0.25, (0, 1)), (0.25, (1, 1)))),
    # last interval of the below count
    (1.5, 0.25, reciprocal((0.25, (1, 0)), (0.5, (2, 0)), (0.25, (1, 1)))),
    # last interval of the above count
    (0.25, 1.5, reciprocal((0.25, (0, 1)), (0.25, (1, 1)), (0.5, (0, 2)))),
])
def test_fold_interpolation(below, above, expected):
    assert interpolate_fold(FOLDS, below, above) == pytest.approx(expected, rel=1e-12)


def test_fold_outside_the_measured_stacks_fails():
    with pytest.raises(AcsentError, match="stacks of up to 3"):
        interpolate_fold(FOLDS, 2, 1)
    with pytest.raises(AcsentError, match="no stack"):
        interpolate_fold({(1, 0): 0.7}, 0.5, 0.2)


def test_on_share_reads_the_on_curve():
    device_set = DeviceSet("R", 0.7, {}, [], {"n": ([0.0, 0.35, 0.7], [0.0, 1.0, 4.0])})
    assert device_set.on_share("n", 0.7) == 1.0
    assert device_set.on_share("n", 0.35 / 2) == pytest.approx(0.125)
    with pytest.raises(AcsentError, match="outside"):
        device_set.on_share("n", 0.8)


def test_stack_deck_places_the_switching_gate():
    text = devices.device_deck("SL", "p", 3, 1, Corner(), 0.35)
    lines = [line for line in text.splitlines() if line.startswith("n")]
    assert lines == ["n0 stack1 on VDD VDD pmos_slvt L=20n nfin=1",
                     "n1 stack2 gate stack1 VDD pmos_slvt L=20n nfin=1",
                     "n2 drain on stack2 VDD pmos_slvt L=20n nfin=1"]
    assert "v_drain drain 0 0.35" in text and "v_on on 0 0" in text


def test_unknown_flavour_fails():
    bench = devices.DeviceBench(session=None, cache=None)
    with pytest.raises(AcsentError, match="unknown flavour nokit"):
        bench.measure("nokit")


def test_ratio_method_recovers_a_known_law():
    vth, alpha = devices.ratio_threshold(DRIVE, 150e-6 * (DRIVE - 0.18) ** 1.6)
    assert vth == pytest.approx(0.18, abs=2e-4)
    assert alpha == pytest.approx(1.6, rel=2e-3)


def test_constant_current_threshold_by_hand():
    drive = np.array([0.1, 0.2, 0.3])
    current = np.array([1e-8, 1e-7, 1e-6])
    # halfway in log current between 1e-7 and 1e-6 is 3.162e-7 A, at 0.25 V
    assert devices.constant_current_threshold(drive, current, 10 ** -6.5) == pytest.approx(0.25)
    with pytest.raises(AcsentError, match="does not cross"):
        devices.constant_current_threshold(drive, current, 2e-6)
    with pytest.raises(AcsentError, match="rises with drive"):
        devices.constant_current_threshold(drive, current[::-1], 1e-7)


def test_bad_ratio_sweeps_fail():
    with pytest.raises(AcsentError, match="five or more"):
        devices.ratio_threshold(DRIVE[:4], DRIVE[:4])
    with pytest.raises(AcsentError, match="does not rise"):
        devices.ratio_threshold(DRIVE, np.exp(-DRIVE))


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_fitted_threshold_against_a_second_method(session, tmp_path, polarity):
    """The R fit's Vth and alpha against the ratio method on the same sweep, and the constant-current threshold."""
    bench = devices.DeviceBench(session, results.Cache(str(tmp_path)))
    fit = bench.measure("R").fits[polarity]
    low, high = devices.fit_region(0.7)
    drive, current = bench.sweep("R", polarity, 1, 0, low, high, 0.35)
    vth, alpha = devices.ratio_threshold(drive, current)
    sign = 1 if polarity == "n" else -1
    assert fit.vth * sign > 0 and fit.vth_constant_current * sign > 0
    # the two methods weigh the fit region differently; a factor of 2 or a sign is far outside 20 %
    assert abs(fit.vth) == pytest.approx(vth, rel=0.2)
    assert fit.alpha == pytest.approx(alpha, rel=0.3)
    # at 352 nA the R device sits above the law's Vth (reports/devices_tt.md)
    assert abs(fit.vth_constant_current) > abs(fit.vth)


def test_a_fit_that_does_not_converge_fails():
    # a current that does not grow with drive has no alpha-power law
    for current in (np.full(DRIVE.size, 1e-5), 1e-4 * np.exp(-20 * DRIVE)):
        with pytest.raises(AcsentError, match="alpha-power fit did not converge"):
            fit_alpha_power(DRIVE, current)


# a sweep from 0 V to VDD on the 5 mV grid of the bench
SWEEP = np.round(np.arange(0, 141) * 0.005, 9)


def synthetic(k=200e-6, vth=0.22, alpha=1.3, fins=1):
    return fins * devices.alpha_power(SWEEP, k, vth, alpha)


def test_saturation_fit_by_hand():
    region, fitted = fit_saturation(SWEEP, synthetic(), 0.25, 0.7)
    assert region == pytest.approx((0.30, 0.70))
    fit = signed_fit("L", "n", fitted, region, 0.7, 0.25)
    # 200 uA/V^1.3 x (0.5 - 0.22)^1.3 = 200 x 0.19112 = 38.22 uA
    assert fit.current(0.5) == pytest.approx(38.22e-6, rel=1e-3)
    assert (fit.k, fit.vth, fit.alpha) == pytest.approx((200e-6, 0.22, 1.3), rel=1e-3)
    assert (fit.fit_low, fit.fit_high, fit.drain, fit.vth_constant_current) == pytest.approx((0.30, 0.70, 0.7, 0.25))


def test_saturation_fit_of_a_p_device_with_two_fins():
    region, fitted = fit_saturation(SWEEP, synthetic(fins=2), -0.25, 0.7, fins=2)
    fit = signed_fit("L", "p", fitted, region, 0.7, -0.25)
    assert fit.vth == pytest.approx(-0.22, rel=1e-3) and fit.vth_constant_current == pytest.approx(-0.25)
    # twice the one-fin current of the hand calculation above
    assert fit.current(0.5, 2) == pytest.approx(2 * 38.22e-6, rel=1e-3)


def test_saturation_region_must_start_below_vdd():
    # 0.645 V + 50 mV is just short of VDD and leaves 0.695 V and 0.700 V, too few drives to fit
    with pytest.raises(AcsentError, match="2 gate drives .* the fit needs 10"):
        fit_saturation(SWEEP, synthetic(), 0.645, 0.7)
    for threshold in (0.65, 0.68):
        with pytest.raises(AcsentError, match="not below VDD"):
            fit_saturation(SWEEP, synthetic(), threshold, 0.7)


def test_saturation_fit_needs_ten_drives_in_the_region():
    # 0.655 V to 0.700 V holds ten drives of the 5 mV grid, and 0.660 V to 0.700 V nine
    region, fitted = fit_saturation(SWEEP, synthetic(), 0.605, 0.7)
    assert fitted[0]["k"] == pytest.approx(200e-6, rel=1e-3)
    with pytest.raises(AcsentError, match="9 gate drives .* the fit needs 10"):
        fit_saturation(SWEEP, synthetic(), 0.61, 0.7)
    coarse = np.round(np.arange(0, 15) * 0.05, 9)
    with pytest.raises(AcsentError, match="9 gate drives"):
        fit_saturation(coarse, devices.alpha_power(coarse, 200e-6, 0.22, 1.3), 0.25, 0.7)


def test_saturation_sweep_that_stops_short_of_vdd_fails():
    with pytest.raises(AcsentError, match="stops short of VDD"):
        fit_saturation(SWEEP[:-1], synthetic()[:-1], 0.25, 0.7)
    with pytest.raises(AcsentError, match="stops short of VDD"):
        fit_saturation([], [], 0.25, 0.7)


def test_missing_or_garbled_saturation_input_fails():
    current = synthetic()
    for threshold in (None, "high", float("nan")):
        with pytest.raises(AcsentError, match="constant-current threshold"):
            fit_saturation(SWEEP, current, threshold, 0.7)
    with pytest.raises(AcsentError, match="one current for each gate drive"):
        fit_saturation(SWEEP, current[:-1], 0.25, 0.7)
    with pytest.raises(AcsentError, match="gate drive that is not a number"):
        fit_saturation(np.where(SWEEP > 0.6, np.nan, SWEEP), current, 0.25, 0.7)
    with pytest.raises(AcsentError, match="not a number"):
        fit_saturation(SWEEP, np.where(SWEEP > 0.6, np.nan, current), 0.25, 0.7)
    with pytest.raises(AcsentError, match="not positive"):
        fit_saturation(SWEEP, -current, 0.25, 0.7)


def test_device_json_names_both_fits():
    fit = DeviceFit("R", "n", 0.2, 1.5, 100e-6, 0, 0, 0, 0.25, 0.45, 0.35, 0, 0.29)
    saturation = DeviceFit("R", "n", 0.29, 1.5, 140e-6, 0, 0, 0, 0.34, 0.7, 0.7, 0, 0.29)
    record = DeviceSet("R", 0.7, {"n": fit}, saturation_fits={"n": saturation}).as_json()
    assert "fits" not in record
    assert record["switching_fits"]["n"]["k"] == 100e-6
    assert record["saturation_fits"]["n"]["k"] == 140e-6 and record["saturation_fits"]["n"]["drain"] == 0.7


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_saturation_fit_on_a_real_sweep(session, tmp_path, polarity):
    """The R saturation fit against its own sweep at the top of the region, where the current is largest."""
    bench = devices.DeviceBench(session, results.Cache(str(tmp_path)))
    threshold = devices.constant_current_threshold(*bench.sweep("R", polarity, 1, 0, 0.0, 0.7, 0.35))
    drive, current = bench.sweep("R", polarity, 1, 0, 0.0, 0.7, 0.7)
    region, fitted = fit_saturation(drive, current, threshold, 0.7)
    fit = signed_fit("R", polarity, fitted, region, 0.7, threshold)
    assert region == pytest.approx((threshold + 0.05, 0.7))
    assert fit.current(0.7) == pytest.approx(current[-1], rel=max(fit.worst_residual, 0.01))
    assert fit.current(0.5) == pytest.approx(np.interp(0.5, drive, current), rel=max(fit.worst_residual, 0.01))
