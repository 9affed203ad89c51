"""column.plots: the ramp plot with and without rotation reads each mode's worst record of a
model_ramp run, and refuses a missing or garbled one."""

import numpy as np
import pytest

from column import plots, ramp


def ramp_csv(path, u, o):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("input_v,output_v\n" + "".join(f"{a:.9f},{b:.9f}\n" for a, b in zip(u, o)))


def model_ramp_run(folder, low_tag="+-+_---", high_tag="-+-_+-+"):
    """A model_ramp folder: ROT low errs by a 1 mV sine, ROT high by 0.1 mV, after a gain and
    an offset that the fit removes; each mode's worst tag and a decoy record of the other tag."""
    u = np.linspace(-0.72, 0.72, 201)
    low = 1.001 * u + 2e-4 + 1e-3 * np.sin(2 * np.pi * u / 0.72)
    high = 1.001 * u + 2e-4 + 1e-4 * np.sin(2 * np.pi * u / 0.72)
    ramp_csv(folder / "model" / f"ramp_{low_tag}.csv", u, low)
    ramp_csv(folder / "model" / f"ramp_rot_{high_tag}.csv", u, high)
    # the other mode's records of each tag: a reader that swaps the modes would show them
    ramp_csv(folder / "model" / f"ramp_{high_tag}.csv", u, high + 5e-3 * u ** 2)
    ramp_csv(folder / "model" / f"ramp_rot_{low_tag}.csv", u, low + 5e-3 * u ** 2)
    (folder / "worst_pattern.txt").write_text(f"{low_tag}\n")
    (folder / "worst_pattern_rot.txt").write_text(f"{high_tag}\n")
    return u, low, high


def test_each_mode_reads_its_own_worst_record(tmp_path):
    u, low, high = model_ramp_run(tmp_path)
    tag, u_low, o_low = plots.worst_record(tmp_path, False)
    assert tag == "+-+_---" and np.allclose(o_low, low, atol=1e-9)
    tag, u_high, o_high = plots.worst_record(tmp_path, True)
    assert tag == "-+-_+-+" and np.allclose(o_high, high, atol=1e-9)


def test_the_plot_shows_both_modes_known_answer(tmp_path):
    model_ramp_run(tmp_path)
    out = tmp_path / "ramp_rotation.png"
    shown = plots.ramp_rotation(tmp_path, out, "tt")
    # a sine of amplitude A over whole periods: rms A/sqrt(2) after the fit (the line takes
    # a little of it), peak about A; ten times less with rotation
    assert shown[False][0] == pytest.approx(1e-3 / np.sqrt(2), rel=0.15)
    assert shown[True][0] == pytest.approx(shown[False][0] / 10, rel=1e-3)
    assert shown[False][1] == pytest.approx(10 * shown[True][1], rel=1e-3)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000          # a small PNG


@pytest.mark.parametrize("rot, remove, why", [
    (True, "worst_pattern_rot.txt", "worst_pattern_rot.txt: cannot read the worst pattern"),
    (False, "worst_pattern.txt", "worst_pattern.txt: cannot read the worst pattern"),
    (True, "model/ramp_rot_-+-_+-+.csv", "ramp_rot_-\\+-_\\+-\\+.csv: cannot read the ramp record"),
    (False, "model/ramp_+-+_---.csv", "ramp_\\+-\\+_---.csv: cannot read the ramp record"),
])
def test_a_missing_record_fails(tmp_path, rot, remove, why):
    model_ramp_run(tmp_path)
    (tmp_path / remove).unlink()
    with pytest.raises(ValueError, match=why):
        plots.worst_record(tmp_path, rot)
    with pytest.raises(ValueError, match=why):
        plots.ramp_rotation(tmp_path, tmp_path / "r.png", "tt")
    assert not (tmp_path / "r.png").exists()


@pytest.mark.parametrize("text", ["", "+-+_--- -+-_+-+\n", "+-+---\n", "worst\n"])
def test_a_garbled_tag_fails(tmp_path, text):
    model_ramp_run(tmp_path)
    (tmp_path / "worst_pattern_rot.txt").write_text(text)
    with pytest.raises(ValueError, match="expected one pattern tag"):
        plots.worst_record(tmp_path, True)


def test_a_garbled_record_fails(tmp_path):
    model_ramp_run(tmp_path)
    path = tmp_path / "model" / "ramp_rot_-+-_+-+.csv"
    lines = path.read_text().splitlines()
    lines[5] = "0.1,abc"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 6: not a pair of numbers"):
        plots.worst_record(tmp_path, True)
    assert ramp.read_record(tmp_path / "model" / "ramp_+-+_---.csv")[0].size == 201
