import numpy as np
import pytest

from homeward_rail import records


def step_response(undershoot, overshoot, level=1.2):
    time = np.linspace(0, records.STEP_END, 18001)
    vout = np.full_like(time, level)
    down = (time >= records.STEP_UP) & (time < records.STEP_UP + 4e-6)
    vout[down] -= undershoot * np.sin(np.pi * (time[down] - records.STEP_UP) / 4e-6)
    up = (time >= records.STEP_DOWN) & (time < records.STEP_DOWN + 4e-6)
    vout[up] += overshoot * np.sin(np.pi * (time[up] - records.STEP_DOWN) / 4e-6)
    return {"time": time, "v(vout)": vout}


def duty_waveform(awake_current, vin=3.0):
    time = np.arange(0, records.CYCLES * records.PERIOD + records.PERIOD / 2, 100e-9)
    phase = np.mod(time, records.PERIOD) - records.PERIOD / 2
    awake = (phase >= 0) & (phase < records.AWAKE)
    vout = np.where(awake, 1.2, 0.0)
    pg = np.where(awake, vin, 0.0)
    demand = np.where(awake, records.IDLE_LOAD, 0.0)
    supply = np.where(awake, awake_current, 0.0)
    return {"time": time, "v(vout)": vout, "v(pg)": pg, "i(vsup)": -supply, "i(load)": demand}


# LOAD STEP

def test_step_figures_read_known_dips():
    figures = records.step_figures(step_response(0.080, 0.120))
    assert figures["undershoot_mv"] == pytest.approx(80, abs=0.1)
    assert figures["overshoot_mv"] == pytest.approx(120, abs=0.1)
    assert figures["load_regulation_mv"] == pytest.approx(0, abs=0.01)


def test_step_figures_keep_undershoot_and_overshoot_apart():
    first = records.step_figures(step_response(0.030, 0.090))
    second = records.step_figures(step_response(0.090, 0.030))
    assert first["undershoot_mv"] == pytest.approx(second["overshoot_mv"], abs=0.1)
    assert first["overshoot_mv"] == pytest.approx(second["undershoot_mv"], abs=0.1)
    assert first["undershoot_mv"] < first["overshoot_mv"]


def test_step_figures_fail_on_a_short_run():
    response = step_response(0.05, 0.05)
    short = response["time"] < records.STEP_DOWN - 5e-6
    with pytest.raises(records.RecordError):
        records.step_figures({name: vector[short] for name, vector in response.items()})


# DUTY CYCLE

def test_duty_average_is_the_awake_share():
    cycles, average, overhead = records.duty_figures(duty_waveform(200e-6), 3.0)
    share = records.AWAKE / records.PERIOD
    assert len(cycles) == records.CYCLES
    assert average == pytest.approx(200 * share, rel=0.01)
    assert overhead == pytest.approx((200 - records.IDLE_LOAD * 1e6) * share, rel=0.01)
    assert all(cycle["pg_before_burst"] for cycle in cycles)


def test_duty_flags_a_cycle_without_pg():
    waveform = duty_waveform(200e-6)
    third = (waveform["time"] > 2 * records.PERIOD) & (waveform["time"] < 3 * records.PERIOD)
    waveform["v(pg)"] = np.where(third, 0.0, waveform["v(pg)"])
    cycles, _, _ = records.duty_figures(waveform, 3.0)
    assert [cycle["cycle"] for cycle in cycles if not cycle["pg_before_burst"]] == [3]


# INPUTS

def test_missing_fit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "FITS", tmp_path)
    with pytest.raises(records.RecordError):
        records.fitted_card("tt")


def test_garbled_fit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "FITS", tmp_path)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model_card.spice").write_text(".model other bsim4\n")
    with pytest.raises(records.RecordError):
        records.fitted_card("tt")


def test_failed_record_is_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "FITS", tmp_path)
    monkeypatch.setattr(records, "FOLDER", tmp_path / "records")
    result = records.step_record("tt", {"vdd": 3.0}, "10m", "1u")
    assert "failed" in result and "the model bench did not fit corner tt" in result["failed"]
    assert "failed: " in "\n".join(records.step_table([result]))


@pytest.mark.parametrize("text, value", [("100n", 1e-7), ("10m", 1e-2), ("3u", 3e-6), ("2", 2.0)])
def test_numbers(text, value):
    assert records.number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(records.RecordError):
        records.number("ten")
