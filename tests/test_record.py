import pytest

from characterise import record


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def make_runs(root, sfdr_corners, offsets):
    for corner in sfdr_corners:
        write(root / "sfdr" / "spec" / "sfdr" / corner / "post.log", "sfdr_db = 61.5\nsfdr_signal_bin = 7\n")
    write(root / "model" / "spec" / "model_sweep" / "typical" / "command.log",
          "".join(f"tone{suffix}_mhz = 2.4\nsndr_db{suffix} = 48.0\nsfdr_db{suffix} = 55.0\n"
                  f"noise_floor_dbfs{suffix} = -98.0\n" for suffix in record.SWEEP_SUFFIXES))
    for number, value in enumerate(offsets, 1):
        write(root / "offset" / "spec" / "offset" / f"typical_sample_{number}" / "run.log",
              f"offset_mv = {value}\n" if value is not None else "Error: simulation interrupted\n")


def test_every_result_is_recorded_failures_too(tmp_path):
    make_runs(tmp_path, ["typical", "slow_hot"], [0.1, -0.2, None, 0.3])
    text = record.document(tmp_path)
    assert "slow_cold  no value" in text
    assert "typical    61.5       met" in text
    assert "below 50 dB" in text
    assert "samples without a figure  1 (typical_sample_3)" in text
    assert "no value" in text.split("Model SNDR")[1]


def test_offset_statistics(tmp_path):
    make_runs(tmp_path, [], [0.1, -0.2, 0.3])
    values, missing, mean, sigma = record.offset_summary(tmp_path)
    assert values == [0.1, -0.2, 0.3]
    assert mean == pytest.approx(0.2 / 3)
    assert sigma == pytest.approx(0.2516611, rel=1e-6)
    assert not missing


def test_missing_runs_fail(tmp_path):
    with pytest.raises(record.RecordError, match="no run folder"):
        record.document(tmp_path)
    make_runs(tmp_path, ["typical"], [0.1])
    with pytest.raises(record.RecordError, match="1 samples"):
        record.document(tmp_path)
