import numpy as np
import pytest

from majra.curves import histogram_plot
from majra.provenance import STATE, note


def ramp_files(folder):
    codes = np.arange(1, 1023)
    for corner in ("tt", "slow", "fast"):
        place = folder / corner / "spec" / "histogram" / corner
        place.mkdir(parents=True)
        np.savetxt(place / "linearity.txt", np.column_stack([codes, np.zeros(codes.size), np.zeros(codes.size)]))


def test_the_picture_names_its_run(tmp_path):
    ramp_files(tmp_path)
    (tmp_path / "tt" / "spec" / "histogram" / "tt" / STATE).write_text("commit 1234567\n")
    text = note(tmp_path / "tt" / "spec" / "histogram" / "tt" / STATE, "majra/curves.py", tmp_path)
    histogram_plot(tmp_path, tmp_path / "histogram.png", text)
    assert b"Description\0" + text.encode("latin-1") in (tmp_path / "histogram.png").read_bytes()
    assert text.endswith("made at commit 1234567.")


def test_a_run_without_its_state_fails(tmp_path):
    with pytest.raises(ValueError):
        note(tmp_path / STATE, "majra/curves.py", tmp_path)
