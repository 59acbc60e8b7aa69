import json

import numpy as np
import pytest

from biglum import calibration, model
from biglum.fit import load_columns, pulses

FIXTURES = __import__("pathlib").Path(__file__).parent / "fixtures"


def line(q0_fc, lsb_fc):
    return {f"q_code{code}_fc": q0_fc + code * lsb_fc for code in model.MEASURED_CODES}


def parameters(**changes):
    fields = dict(corner="typ", swing_v=0.3, iref_a=100e-9, frame_s=20e-6, **line(250.0, 3.6),
                  t0_code0_s=0.7e-6, t0_code15_s=0.7e-6, t0_code16_s=0.7e-6, t0_code31_s=0.7e-6,
                  delay_100_s=10e-9, delay_400_s=10e-9, comparator_offset_v=0.0, ratio_1x=1.0, ratio_4x=1.0,
                  covariance=np.zeros((3, 3)).tolist(), cap_unit_sigma=0.0, fixed_units=66,
                  noise_100_v=0.0, noise_400_v=0.0, leakage_a=0.0)
    fields.update(changes)
    return model.Parameters(**fields)


def test_noise_free_channel_calibrates_to_its_known_code():
    channel = parameters()
    nominal = model.nominal(channel)
    assert nominal.best_code == round(50 / 3.6)
    assert nominal.nearest_code == 14
    assert model.nominal_code(channel) == 14
    assert nominal.q_fc(14) == pytest.approx(300.4)


def test_pulse_width_is_q_over_i_plus_t0():
    nominal = model.nominal(parameters())
    assert nominal.pulse_width(14, 1) == pytest.approx(300.4e-15 / 100e-9 + 0.7e-6 + 10e-9)
    assert nominal.pulse_width(14, 4) == pytest.approx(300.4e-15 / 400e-9 + 0.7e-6 + 10e-9)


@pytest.mark.parametrize("best", [0, 1, 7, 15, 16, 17, 30, 31])
def test_every_code_is_reached(best):
    lsb = 3.6
    channel = parameters(**line(300.0 - best * lsb, lsb))
    assert model.nominal_code(channel) == best


def test_ambient_current_lowers_the_calibrated_code():
    channel = parameters()
    bright = model.nominal(channel, ambient_a=2e-9)
    rng = np.random.default_rng(0)
    assert model.calibrate(bright, rng, noisy=False).code > 14


def test_mirror_errors_in_either_order_move_the_reading_oppositely():
    low = model.nominal(parameters(ratio_1x=0.99, ratio_4x=1.01))
    high = model.nominal(parameters(ratio_1x=1.01, ratio_4x=0.99))
    assert low.reading_fc(14) > 300.4 > high.reading_fc(14)


def test_comparator_delay_passes_through_both_slopes():
    channel = parameters(delay_100_s=14e-9, delay_400_s=9e-9, comparator_offset_v=0.1e-3)
    assert model.comparator_delay(channel, 0.1e6) == pytest.approx(14e-9 - 1e-9)
    assert model.comparator_delay(channel, 0.4e6) == pytest.approx(9e-9 - 0.25e-9)


def test_run_over_draws_with_noise_stays_near_the_target():
    channel = parameters(cap_unit_sigma=0.0036, noise_100_v=0.5e-3, noise_400_v=0.5e-3,
                         covariance=np.diag([2e-6, 2e-6, 1e-6]).tolist())
    outcomes, figures = model.run(channel, 200, 3)
    assert len(outcomes) == 200
    assert 290 < figures["model_q_min_fc"] < 300 < figures["model_q_max_fc"] < 310
    assert figures["model_frames"] in (12, 13)
    assert figures["model_code_err_lsb"] <= 2


def test_a_dark_channel_fails_the_calibration():
    _, figures = model.run(parameters(iref_a=1e-12), 3, 1)
    assert figures["model_failed_draws"] == 3


@pytest.mark.parametrize("change", [dict(q_code0_fc=float("nan")), dict(swing_v=-0.3),
                                    dict(q_code31_fc=200.0), dict(covariance=[[1.0]]),
                                    dict(covariance=[[-1, 0, 0], [0, 1, 0], [0, 0, 1]])])
def test_bad_parameters_are_refused(change):
    with pytest.raises(model.ModelError):
        parameters(**change)


def test_parameters_round_trip_and_refuse_garbled_files(tmp_path):
    path = tmp_path / "model.json"
    parameters().save(path)
    assert model.Parameters.load(path) == parameters()
    fields = json.loads(path.read_text())
    del fields["leakage_a"]
    path.write_text(json.dumps(fields))
    with pytest.raises(model.ModelError):
        model.Parameters.load(path)
    path.write_text(path.read_text()[:40])
    with pytest.raises(model.ModelError):
        model.Parameters.load(path)
    with pytest.raises(FileNotFoundError):
        model.Parameters.load(tmp_path / "missing.json")


def test_half_periods_counts_both_clk_edges():
    assert calibration.half_periods(0.0, 100e-9, 5e-9) == 10
    assert calibration.half_periods(0.0, 104e-9, 5e-9) == 10
    assert calibration.half_periods(0.0, 106e-9, 5e-9) == 11
    assert calibration.half_periods(3e-9, 3e-9, 0.0) == 0
    with pytest.raises(ValueError):
        calibration.half_periods(0.0, float("nan"), 0.0)


def test_t0_from_pair_rounds_and_clamps():
    assert calibration.t0_from_pair(375, 150) == 75
    assert calibration.t0_from_pair(376, 150) == 75
    assert calibration.t0_from_pair(374, 150) == 75
    assert calibration.t0_from_pair(700, 150) == 0
    assert calibration.t0_from_pair(100, 400) == 254


def test_frames_count_the_wait_for_fclk():
    assert calibration.frames(5e-6, 12, 20e-6) == 13
    assert calibration.frames(15e-6, 12, 20e-6) == 12
    assert calibration.frames(19.95e-6, 12, 20e-6) == 13


def test_wrdata_fixture_from_ngspice_reads_as_three_pulses():
    time, vectors = load_columns(FIXTURES / "pulses.wrdata", ["pw"])
    found = pulses(time, vectors["pw"], 0.6)
    assert [round(pulse.width * 1e9) for pulse in found] == [1251, 501, 2001]


def test_q_per_code_meets_the_measured_codes_and_follows_the_sections():
    values = model.per_code(250.0, 306.0, 311.0, 370.0)
    assert [values[code] for code in model.MEASURED_CODES] == pytest.approx([250.0, 306.0, 311.0, 370.0])
    low_step = (306.0 - 250.0) / 15
    assert values[5] == pytest.approx(250.0 + 5 * low_step)
    assert values[16 + 5] - values[16] == pytest.approx(5 * (370.0 - 311.0) / 15)
    assert np.all(np.diff(values) > 0)


def test_straight_array_gives_a_straight_line():
    assert model.per_code(250.0, 250.0 + 15 * 3.6, 250.0 + 16 * 3.6, 250.0 + 31 * 3.6) == pytest.approx(
        250.0 + 3.6 * np.arange(32))


def test_best_code_comes_from_q_per_code():
    bowed = model.nominal(parameters(q_code15_fc=305.8))
    assert bowed.q_fc(15) == pytest.approx(305.8)
    assert bowed.best_code == 13
    assert bowed.nearest_code == 13
    assert model.nominal(parameters()).best_code == 14


def test_t0_per_code_meets_the_measured_codes():
    channel = model.nominal(parameters(t0_code0_s=0.80e-6, t0_code15_s=0.78e-6, t0_code16_s=0.77e-6,
                                       t0_code31_s=0.72e-6))
    assert [channel.t0(code) for code in model.MEASURED_CODES] == pytest.approx([0.80e-6, 0.78e-6, 0.77e-6, 0.72e-6])


@pytest.mark.parametrize("change", [dict(q_code16_fc=250.0 + 15 * 3.6 - 0.1), dict(q_code15_fc=250.0 + 31 * 3.6),
                                    dict(q_code16_fc=float("inf")), dict(t0_code15_s=float("nan")),
                                    dict(t0_code16_s="0.7u")])
def test_bad_code_fields_are_refused(change):
    with pytest.raises(model.ModelError):
        parameters(**change)


@pytest.mark.parametrize("name", ["q_code15_fc", "q_code16_fc", "t0_code15_s", "t0_code16_s"])
def test_a_file_without_a_new_field_or_with_a_garbled_one_is_refused(tmp_path, name):
    path = tmp_path / "model.json"
    parameters().save(path)
    fields = json.loads(path.read_text())
    missing = {key: value for key, value in fields.items() if key != name}
    path.write_text(json.dumps(missing))
    with pytest.raises(model.ModelError, match=name):
        model.Parameters.load(path)
    path.write_text(json.dumps({**fields, name: None}))
    with pytest.raises(model.ModelError, match=name):
        model.Parameters.load(path)
    path.write_text(json.dumps({**fields, "q_code8_fc": 280.0}))
    with pytest.raises(model.ModelError, match="q_code8_fc"):
        model.Parameters.load(path)


def test_lsb_in_half_periods_of_the_difference():
    assert model.lsb_half_periods(parameters()) == pytest.approx(3.6e-15 * (1 / 100e-9 - 1 / 400e-9) / 10e-9)


def test_doubled_noise_is_the_run_with_twice_the_noise_voltages():
    common = dict(cap_unit_sigma=0.0036, covariance=np.diag([2e-6, 2e-6, 1e-6]).tolist())
    channel = parameters(noise_100_v=1.5e-3, noise_400_v=1.2e-3, **common)
    louder = parameters(noise_100_v=3e-3, noise_400_v=2.4e-3, **common)
    doubled = model.doubled_noise(channel, 100, 5)
    _, figures = model.run(louder, 100, 5)
    assert doubled == {"model_code_err_2x_noise_lsb": figures["model_code_err_lsb"],
                       "model_draws_2lsb_2x_noise": figures["model_draws_2lsb"],
                       "model_failed_draws_2x_noise": figures["model_failed_draws"]}


def test_doubled_noise_on_a_quiet_channel_finds_no_miss():
    assert model.doubled_noise(parameters(), 20, 5) == {"model_code_err_2x_noise_lsb": 0,
                                                        "model_draws_2lsb_2x_noise": 0,
                                                        "model_failed_draws_2x_noise": 0}


def test_loud_noise_leaves_draws_two_codes_away():
    channel = parameters(noise_100_v=8e-3, noise_400_v=8e-3)
    _, figures = model.run(channel, 200, 5)
    doubled = model.doubled_noise(channel, 200, 5)
    assert figures["model_draws_2lsb"] > 0
    assert doubled["model_draws_2lsb_2x_noise"] > figures["model_draws_2lsb"]
    assert doubled["model_code_err_2x_noise_lsb"] >= figures["model_code_err_lsb"] >= 2


def test_a_bad_noise_scale_is_refused():
    with pytest.raises(model.ModelError):
        model.run(parameters(), 3, 1, noise_scale=float("nan"))


def test_a_failed_calibration_counts_at_code_16():
    # the fourth 4x unit on the 1x steering gives 200 nA and 300 nA, so dN falls below its window
    broken = parameters(ratio_1x=2.0, ratio_4x=0.75)
    outcomes, figures = model.run(broken, 20, 7)
    assert figures["model_failed_draws"] == 20
    assert all(outcome.code == calibration.MID_CODE and outcome.t0_count == calibration.T0_FAILED
               for outcome in outcomes)
    assert figures["model_q_max_fc"] == pytest.approx(250.0 + 16 * 3.6)
    assert figures["model_code_err_lsb"] >= 2


def test_a_sound_channel_has_no_failed_draw():
    _, figures = model.run(parameters(), 20, 7)
    assert figures["model_failed_draws"] == 0
