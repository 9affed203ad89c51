"""column.converter's agreement with the model (R13): the figure, its skip in mismatch samples
and its failure that leaves the transistor figures standing. The model's own run is stood in
for by a runner (column.model.agreement runs block simulations for minutes)."""

import re

import pytest

from column import converter, model
from tests.test_converter import VDD, VDDD, record, write_run

ENV = {"SIGNOFF_SEED": "", "SIGNOFF_U": "0.013", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27",
       "SIGNOFF_CAP": "typ", "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2",
       "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def figures(out):
    return {m.group(1): m.group(2) for m in map(FIGURE.match, out.splitlines()) if m}


def runner_giving(value, calls=None, modes=None):
    """A stand-in for column.model.agreement; calls gets its arguments, modes its rot."""
    def run(folder, u, u_hat, header, netlist, corner, rot, share=None):
        if calls is not None:
            calls.append((folder, u, u_hat, header, netlist, corner))
        if modes is not None:
            modes.append(rot)
        return None, value, {}
    return run


def test_known_difference_and_what_the_model_is_given(capsys):
    calls = []
    diff = converter.model_agreement([{"u": 0.0129, "u_hat": 0.0130}], "/run", ENV, runner_giving(0.0138, calls))
    assert diff == pytest.approx(0.0008 / 1.6 * 100)          # 0.05 %FS
    out = figures(capsys.readouterr().out)
    assert out["model_diff_pct_fs"] == "0.0500" and out["model_u_hat"] == "0.013800"
    folder, u, u_hat, header, netlist, corner = calls[0]
    assert folder == "/run/model" and u == 0.013 and u_hat == 0.0130     # the lock's u, not 0.0129
    assert (header, netlist) == ("/run/header.spice", "/run/cells.spice")
    assert corner == {"name": "tt", "temp": 27.0, "cap": "typ", "vdd": 3.3, "vddd": 1.2}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_over_frames_in_either_order(order, capsys):
    results = [{"u": 0.6, "u_hat": 0.6004}, {"u": 0.6, "u_hat": 0.5990}][::order]
    diff = converter.model_agreement(results, "/run", ENV, runner_giving(0.6000))
    assert diff == pytest.approx(0.0010 / 1.6 * 100)
    assert figures(capsys.readouterr().out)["model_diff_pct_fs"] == "0.0625"


def test_measured_input_when_the_run_has_no_u(capsys):
    calls = []
    env = dict(ENV, SIGNOFF_U="")
    converter.model_agreement([{"u": -0.79, "u_hat": -0.7892}], "/run", env, runner_giving(-0.7898, calls))
    assert calls[0][1] == -0.79


def test_mismatch_sample_skips_the_model(capsys):
    calls = []
    assert converter.model_agreement([{"u": 0.0, "u_hat": 0.0}], "/run", dict(ENV, SIGNOFF_SEED="3"),
                                     runner_giving(0.0, calls)) is None
    out = capsys.readouterr().out
    assert calls == [] and "model_diff_pct_fs" not in figures(out) and "mismatch sample" in out


@pytest.mark.parametrize("env, runner, why", [
    (ENV, "raise", "ngspice in /run/model/blocks/settle exited 1"),
    (dict(ENV, SIGNOFF_HEADER=None), runner_giving(0.0), "SIGNOFF_HEADER is not set"),
    (dict(ENV, SIGNOFF_TEMP="warm"), runner_giving(0.0), "could not convert"),
    (ENV, runner_giving(float("nan")), "not a number"),
])
def test_a_failing_model_prints_nan_and_its_reason(env, runner, why, capsys):
    env = {k: v for k, v in env.items() if v is not None}
    if runner == "raise":
        def runner(*args, **kwargs):
            raise model.ModelError("ngspice in /run/model/blocks/settle exited 1:\na0_db = 3")
    assert converter.model_agreement([{"u": 0.0, "u_hat": 0.0}], "/run", env, runner) is None
    out = capsys.readouterr().out
    assert figures(out) == {"model_diff_pct_fs": "nan"}    # the reason is no figure
    assert why in out


@pytest.mark.parametrize("order", [1, -1])
def test_main_prints_the_transistor_figures_first_and_exits_as_before(order, tmp_path, monkeypatch, capsys):
    # Frames of u_hat 0.3 and 0.3 + 0.6 * 64/2080 = 0.318462, in either order
    frames = [[2] * 64, [3] + [2] * 63][::order]
    write_run(tmp_path, record(frames, [0.3, 0.3]))
    for key, value in dict(ENV, SIGNOFF_VDD=str(VDD), SIGNOFF_VDDD=str(VDDD), SIGNOFF_U="0.3").items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("SIGNOFF_FRAMES", raising=False)

    def broken(*args, **kwargs):
        raise model.ModelError("the model run exited 1")
    monkeypatch.setattr(model, "agreement", broken)
    converter.main(["converter", str(tmp_path)])          # no exit: the transistor figures stand
    out = capsys.readouterr().out.splitlines()
    names = [m.group(1) for m in map(FIGURE.match, out) if m]
    # the model's figure follows every transistor figure; only the CPU time comes after it
    assert names[-2:] == ["model_diff_pct_fs", "cpu_seconds"]
    assert names.index("power_mw") < names.index("model_diff_pct_fs")
    assert f"u_hat_{(1, 2)[::order][0]} = 0.300000" in out and "model_diff_pct_fs = nan" in out
    # the frame farther from the model: |0.3008 - 0.318462| / 1.6 = 1.1038 %FS, not 0.0500
    monkeypatch.setattr(model, "agreement", runner_giving(0.3008))
    converter.main(["converter", str(tmp_path)])
    assert "model_diff_pct_fs = 1.1038" in capsys.readouterr().out.splitlines()


RUN_SP = """* run at ss, 3 V, -40 C
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerCAP.lib cap_wcs
.option seed=1 method=gear reltol=1e-4
.temp -40
.param vdd=3.0
.param vddd=1.08
.param u=-0.79
.include cells.spice
.param tck=78.125n
vavdd avdd 0 {vdd}
"""


def test_run_header_is_signoffs_lines_ahead_of_the_cells_less_u(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_SP)
    path = converter.run_header(tmp_path / "run.sp", str(tmp_path / "model" / "header.spice"))
    lines = open(path).read().splitlines()
    assert lines[1] == ".lib /kit/cornerMOShv.lib mos_ss" and ".temp -40" in lines
    assert ".param vddd=1.08" in lines and ".param u=-0.79" not in lines
    assert not any("cells.spice" in line or "tck" in line for line in lines)


def test_run_header_drops_every_parameter_of_the_bench_and_keeps_the_corners(tmp_path):
    """A rotation run's header (frames and rot from its row) gives the corner run's header, so
    that both share their block runs; the corner's vdd and vddd stay."""
    (tmp_path / "run.sp").write_text(RUN_SP)
    plain = open(converter.run_header(tmp_path / "run.sp", str(tmp_path / "a.spice"))).read()
    (tmp_path / "run.sp").write_text(RUN_SP.replace(".param u=-0.79\n",
                                                    ".param frames=1.0\n.param rot=1.0\n.param u=-0.41\n"))
    rotated = open(converter.run_header(tmp_path / "run.sp", str(tmp_path / "b.spice"))).read()
    assert rotated == plain and ".param vdd=3.0" in plain


@pytest.mark.parametrize("text, why", [
    (RUN_SP.replace(".include cells.spice\n", ""), "no '.include cells.spice'"),
    ("\n".join(line for line in RUN_SP.splitlines() if not line.startswith(".lib")), "no .lib line"),
])
def test_run_header_refuses_a_run_without_signoffs_header(tmp_path, text, why):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(ValueError, match=why):
        converter.run_header(tmp_path / "run.sp", str(tmp_path / "h.spice"))


def test_a_missing_header_file_is_taken_from_the_run(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(RUN_SP)
    calls = []
    env = dict(ENV, SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    converter.model_agreement([{"u": 0.013, "u_hat": 0.0130}], str(tmp_path), env, runner_giving(0.0130, calls))
    header = calls[0][3]
    assert header == str(tmp_path / "model" / "header.spice")
    assert ".temp -40" in open(header).read()
