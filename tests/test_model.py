"""column.model and model/column_model.sv: known answers of the model's equations in Icarus,
its parameter file, the block runs' deck rewriting, the mismatch sigma and the worst pick.

Icarus (iverilog, vvp) must be on PATH: without it these tests fail, they are not skipped."""

import math
import subprocess

import numpy as np
import pytest

from column import model, noise, ramp
from column.decimate import Gains, decimate, ideal_loop, rotated_units

CASES = model.ROOT / "tests" / "cases" / "model"
STEP_TB = CASES / "column_model_step_tb.sv"


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("ramp"))


@pytest.fixture(scope="module")
def step_vvp(tmp_path_factory):
    out = tmp_path_factory.mktemp("step") / "step.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out),
                           str(model.ROOT / "model" / "column_model.sv"), str(STEP_TB)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out


def params_file(path, **changes):
    values = dict(model.IDEAL)
    values.update(changes)
    model.write_params(path, values)
    return path


def steps(step_vvp, u, cycles, params=None, rot=None, with_r=False):
    """[(x1, x2, (D0, D1, D2))] after the reset edge and each of `cycles` edges; with_r adds
    the model's pointer R as its bits (R0, R1, R2). rot: ROT held at 0 or 1 (None: 0)."""
    cmd = ["vvp", "-n", str(step_vvp), f"+u={u!r}", f"+cycles={cycles}"]
    if params:
        cmd.append(f"+params={params}")
    if rot is not None:
        cmd.append(f"+rot={rot}")
    done = subprocess.run(cmd, capture_output=True, text=True)
    assert done.returncode == 0 and "FATAL" not in done.stdout, done.stdout + done.stderr
    rows = [line.split() for line in done.stdout.splitlines() if line.startswith("edge ")]
    assert len(rows) == cycles + 1
    if with_r:
        return [(float(r[2]), float(r[3]), tuple(int(b) for b in r[4:7]),
                 tuple(int(b) for b in r[7][::-1])) for r in rows]
    return [(float(r[2]), float(r[3]), tuple(int(b) for b in r[4:7])) for r in rows]


def level(d, span=0.9, e=(0.0, 0.0, 0.0)):
    """DAC level of the decisions d with unit errors e, written from the circuit: unit i
    moves (span/3)*(1 + e_i) towards VREFP (d_i = 1) or VREFN."""
    return sum(span / 3 * (1 + e[i]) * (2 * d[i] - 1) for i in range(3))


# ---- the ideal loop ---------------------------------------------------------------------------

IDEAL_GAINS = Gains(c1=1.0, c2=3.0 / 7.0, k1=2.0, k2=2.0, b=1.0)


def test_gains_from_drawn_units():
    g = model.gains_toml()
    assert g == {"c1": 1.0, "c2": 3.0 / 7.0, "k1": 2.0, "k2": 2.0, "b": 1.0}


@pytest.mark.parametrize("with_file", [False, True])
def test_ideal_model_is_the_ideal_loop(vvp, tmp_path, with_file):
    """No parameter file, or one holding the ideal values: u_hat equal to column.decimate's
    (the record prints 9 decimals; one code of weight 1 is 0.6/2080 = 2.9e-4 V)."""
    params = params_file(tmp_path / "p.txt") if with_file else None
    for u in (-0.79, 0.013, 0.61):
        _, out, _ = model.run_model(vvp, params, tmp_path / "one.csv", u)
        codes, _, _ = ideal_loop(u, IDEAL_GAINS)
        assert abs(out[0] - decimate(codes)) < 1e-9, u
    u, out, swings = model.run_model(vvp, params, tmp_path / "ramp.csv", -0.8, 0.8, 41)
    codes, x1, x2 = ideal_loop(u, IDEAL_GAINS)
    assert np.max(np.abs(out - decimate(codes))) < 1e-9
    assert swings[0] == pytest.approx(np.abs(x1).max(), abs=1e-6)
    assert swings[1] == pytest.approx(np.abs(x2).max(), abs=1e-6)


# ---- each equation, cycle by cycle ------------------------------------------------------------

def test_finite_gain_leak_cycle_by_cycle(step_vvp, tmp_path):
    """x' = (x*(1 + 1/A) + c*(u - v))/(1 + (1 + c)/A) for both integrators (A = 100, 30)."""
    a1, a2, u = 100.0, 30.0, 0.1
    rows = steps(step_vvp, u, 6, params_file(tmp_path / "p.txt", a1=a1, a2=a2))
    c1, c2 = 1.0, 3.0 / 7.0
    x1 = x2 = 0.0
    assert rows[0][:2] == (0.0, 0.0)
    for k in range(1, 7):
        v = level(rows[k - 1][2])
        x1, x2 = ((x1 * (1 + 1 / a1) + c1 * (u - v)) / (1 + (1 + c1) / a1),
                  (x2 * (1 + 1 / a2) + c2 * x1) / (1 + (1 + c2) / a2))
        assert rows[k][0] == pytest.approx(x1, rel=1e-12, abs=1e-15)
        assert rows[k][1] == pytest.approx(x2, rel=1e-12, abs=1e-15)
    # the leak pulls toward zero: with the ideal loop's first step -0.2 V, A = 100 gives
    # -0.2/1.02
    assert rows[1][0] == pytest.approx(-0.2 / 1.02, rel=1e-12)
    ideal = steps(step_vvp, u, 1)
    assert ideal[1][0] == pytest.approx(-0.2, abs=1e-15)


def test_linear_settling(step_vvp, tmp_path):
    """No slew limit: a first step of -0.2 V reaches -0.2*(1 - exp(-tw/tau))."""
    rows = steps(step_vvp, 0.1, 1, params_file(tmp_path / "p.txt", tau1=5.0, tw=10.0))
    assert rows[1][0] == pytest.approx(-0.2 * (1 - math.exp(-2.0)), rel=1e-12)


@pytest.mark.parametrize("tw, expected", [
    (10.0, -0.01 * 10.0),                                  # still slewing at the window's end
    (30.0, -0.2 + 0.01 * 2.0 * math.exp(-(30.0 - 18.0) / 2.0)),   # slew 18 ns, then linear
])
def test_slew_then_linear_settling(step_vvp, tmp_path, tw, expected):
    """sr = 0.01 V/ns, tau = 2 ns, step -0.2 V: slews for (0.2 - 0.02)/0.01 = 18 ns."""
    rows = steps(step_vvp, 0.1, 1, params_file(tmp_path / "p.txt", tau1=2.0, sr1=0.01, tw=tw))
    assert rows[1][0] == pytest.approx(expected, rel=1e-12)


def test_clipping(step_vvp, tmp_path):
    rows = steps(step_vvp, 0.1, 1, params_file(tmp_path / "p.txt", xmax1=0.15))
    assert rows[1][0] == pytest.approx(-0.15, abs=1e-15)


@pytest.mark.parametrize("o1, d1", [(0.045, 0), (0.015, 1), (-0.045, 1)])
def test_comparator_offset_moves_its_threshold(step_vvp, tmp_path, o1, d1):
    """After the reset y = b*u = 0.03 V: the middle comparator (th 0) decides y > o1."""
    rows = steps(step_vvp, 0.03, 0, params_file(tmp_path / "p.txt", o1=o1))
    assert rows[0][2] == (1, d1, 0)


def test_dac_unit_errors_cycle_by_cycle(step_vvp, tmp_path):
    """x1 += c1*((1 + mean(e))*u - v), v the level of unit errors e (1%, -2%, 3%)."""
    e = (0.01, -0.02, 0.03)
    u = 0.45
    rows = steps(step_vvp, u, 4, params_file(tmp_path / "p.txt", e0=e[0], e1=e[1], e2=e[2]))
    x1 = x2 = 0.0
    for k in range(1, 5):
        x1, x2 = x1 + (1 + sum(e) / 3) * u - level(rows[k - 1][2], e=e), x2 + 3.0 / 7.0 * x1
        assert rows[k][0] == pytest.approx(x1, rel=1e-12)
        assert rows[k][1] == pytest.approx(x2, rel=1e-12)


def test_dac_unit_error_shifts_the_output(vvp, tmp_path):
    """Between 0.3 and 0.9 V the codes are 2 and 3, so unit 0 is always at VREFP: the loop
    balances (1 + e0/3)*u against the nominal levels plus 0.3*e0, and u_hat moves by
    e0*(u/3 - 0.3): -1.93 mV on average over 0.40..0.80 V for e0 = +2%."""
    e0 = 0.02
    u, ideal, _ = model.run_model(vvp, None, tmp_path / "i.csv", 0.40, 0.80, 201)
    _, shifted, _ = model.run_model(vvp, params_file(tmp_path / "p.txt", e0=e0),
                                    tmp_path / "e.csv", 0.40, 0.80, 201)
    expected = e0 * (u.mean() / 3 - 0.3)
    assert np.mean(shifted - ideal) == pytest.approx(expected, rel=0.1)


def test_noise_has_its_rms(step_vvp, tmp_path):
    """White noise a cycle: n_k = x1[k] - x1[k-1] - (u - v_k) over 2000 cycles has rms nw_rms
    (1 mV) and no mean; a second seed draws other values."""
    def draws(seed):
        rows = steps(step_vvp, 0.1, 2000, params_file(tmp_path / "p.txt", nw_rms=1e-3, seed=seed))
        return np.array([rows[k][0] - rows[k - 1][0] - (0.1 - level(rows[k - 1][2]))
                         for k in range(1, len(rows))])
    n = draws(1)
    assert np.std(n) == pytest.approx(1e-3, rel=0.05)
    assert abs(np.mean(n)) < 1e-4
    assert not np.allclose(n[:10], draws(2)[:10])


# ---- the parameter file -------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    values = dict(model.IDEAL, a1=4319.5, tau1=1.7, e2=-9.0e-4)
    model.write_params(tmp_path / "p.txt", values, {"a1": "a comment"})
    assert model.read_params(tmp_path / "p.txt") == values


@pytest.mark.parametrize("edit, why", [
    (lambda text: text.replace("a1 = 1e+300\n", ""), "no line for"),
    (lambda text: text.replace("a1 = 1e+300", "a1 = abc"), "not 'name = number'"),
    (lambda text: text.replace("a1 = 1e+300", "a1 4000"), "not 'name = number'"),
    (lambda text: text + "a1 = 5\n", "given twice"),
    (lambda text: text + "gain = 5\n", "unknown parameter"),
])
def test_bad_parameter_file_fails_in_python_and_in_the_model(vvp, tmp_path, edit, why):
    path = params_file(tmp_path / "p.txt")
    path.write_text(edit(path.read_text()))
    with pytest.raises(model.ModelError, match=why):
        model.read_params(path)
    with pytest.raises(model.ModelError, match="model run exited"):
        model.run_model(vvp, path, tmp_path / "o.csv", 0.1)


def test_missing_parameter_file_fails(vvp, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open the parameter file"):
        model.run_model(vvp, tmp_path / "none.txt", tmp_path / "o.csv", 0.1)


def test_write_refuses_a_missing_or_infinite_value(tmp_path):
    values = dict(model.IDEAL)
    del values["tw"]
    with pytest.raises(model.ModelError, match="no value"):
        model.write_params(tmp_path / "p.txt", values)
    with pytest.raises(model.ModelError, match="not finite"):
        model.write_params(tmp_path / "p.txt", dict(model.IDEAL, tw=float("nan")))


# ---- parameters from block figures --------------------------------------------------------

BLOCKS = {"ota1_loop.a0_db": 72.0, "ota1_loop.tau_ns": 2.0, "ota2_loop.a0_db": 60.0,
          "ota2_loop.tau_ns": 1.5, "settle.settle_ns": 20.0, "settle.step_v": 0.4,
          "settle.window_ns": 36.0, "settle.slope_v_per_ns": 0.1, "noise.switch_uv": 6.0,
          "noise.ota_uv": 8.0, "noise.flicker_uv": 5.0}


def test_settle_time_known_answers():
    # linear: 2*ln(2000) = 15.20 ns; slew (0.4 - 0.2)/0.1 = 2 ns then 2*ln(0.2/2e-4) = 13.82 ns
    assert model.settle_time(0.4, 2.0, 0.0) == pytest.approx(2 * math.log(2000))
    assert model.settle_time(0.4, 2.0, 0.1) == pytest.approx(2 + 2 * math.log(1000))
    assert model.settle_time(-0.4, 2.0, 0.1) == pytest.approx(2 + 2 * math.log(1000))
    assert model.settle_time(0.4, 2.0, 1.0) == pytest.approx(2 * math.log(2000))  # never slews
    assert model.dead_time(20.0, 0.4, 2.0, 0.1) == pytest.approx(20 - 2 - 2 * math.log(1000))
    assert model.dead_time(10.0, 0.4, 2.0, 0.1) == 0.0
    with pytest.raises(model.ModelError):
        model.settle_time(0.4, 0.0, 0.1)


def test_parameters_from_block_figures():
    p, sources = model.parameters(BLOCKS)
    assert p["a1"] == pytest.approx(10 ** (72 / 20)) and p["a2"] == pytest.approx(1000.0)
    assert p["tau1"] == 2.0 and p["tau2"] == 1.5 and p["sr1"] == 0.1 and p["sr2"] == 0.0
    assert p["tw"] == pytest.approx(36 - (20 - 2 - 2 * math.log(1000)))
    assert p["nw_rms"] == pytest.approx(10e-6 / noise.decimation_factor())
    assert p["nf_rms"] == pytest.approx(5e-6)
    assert set(sources) == set(model.IDEAL)


def test_moved_known_answers():
    # linear: 0.4*(1 - e^-1) after one tau; slewing: 0.1 V/ns for 1 ns; then linear
    assert model.moved(0.4, 2.0, 0.0, 2.0) == pytest.approx(0.4 * (1 - math.exp(-1)))
    assert model.moved(0.4, 2.0, 0.1, 1.0) == pytest.approx(0.1)
    assert model.moved(0.4, 2.0, 0.1, 4.0) == pytest.approx(0.4 - 0.2 * math.exp(-1))
    assert model.moved(-0.4, 2.0, 0.1, 1.0) == pytest.approx(-0.1)


def test_window_when_x1_had_not_settled():
    """settle_ns at the window's end: tw is when a 0.4 V step has moved the bench's 0.3 V:
    slew 2 ns to within 0.2 V, then 0.2*exp(-(t - 2)/2) = 0.1, t = 2 + 2*ln 2."""
    blocks = dict(BLOCKS, **{"settle.settle_ns": 35.9, "settle.step_v": 0.3})
    p, sources = model.parameters(blocks)
    assert p["tw"] == pytest.approx(2 + 2 * math.log(2), rel=1e-9)
    assert "had not settled" in sources["tw"]
    # a step the model reaches only at the window's end or later: the whole window
    blocks["settle.step_v"] = 0.4
    assert model.parameters(blocks)[0]["tw"] == 36.0


def test_parameters_refuse_an_integrator_that_never_moves():
    with pytest.raises(model.ModelError, match="never moves"):
        model.parameters(dict(BLOCKS, **{"settle.slope_v_per_ns": -0.1}))


def test_figures_from_a_log():
    log = "noise\ndm_pm_deg = 86.19\nugfd = 9e7\na0_db = 72.7088\n"
    assert model.figures(log, ("a0_db", "dm_pm_deg"), "x") == {"a0_db": 72.7088, "dm_pm_deg": 86.19}
    with pytest.raises(model.ModelError, match="printed no tau_ns"):
        model.figures(log, ("tau_ns",), "ota1_loop")
    with pytest.raises(model.ModelError, match="not a number"):
        model.figures("a0_db = abc\n", ("a0_db",), "ota1_loop")
    with pytest.raises(model.ModelError, match="not finite"):
        model.figures("a0_db = nan\n", ("a0_db",), "ota1_loop")


def test_block_figures_refuse_a_missing_run(tmp_path):
    corner = {"name": "tt", "temp": 27.0, "cap": "typ", "vdd": 3.3, "vddd": 1.2}
    with pytest.raises(model.ModelError, match="ota1_loop: cannot read its log"):
        model.block_figures(tmp_path, corner)


# ---- decks as signoff writes them -----------------------------------------------------------

def test_compose_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n")
    text = model.compose_deck(CASES / "deck.sp", header, CASES / "cells.spice", "a title")
    lines = text.splitlines()
    assert lines[0] == "* a title"
    assert lines[1] == f".include {header.resolve()}"
    assert lines[2] == f".include {(CASES / 'cells.spice').resolve()}"
    assert not any("leaf.spice" in line for line in lines)              # the netlist's cell
    assert f".include {(CASES / 'upper.spice').resolve()}" in lines      # a level above
    assert "x1 a b leaf" in lines                                        # continuation joined
    assert "e1 p 0 vol='v(x1.xota_vbn) + v(x2.xota.vbn)'" in lines        # flat cell renamed
    assert "r1 x1.xnet.missing 0 1k" in lines                            # no such net: kept
    assert lines[-3:] == [".param vdd=3.3", ".param vddd=1.2", ".end"]


def test_compose_deck_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nothing_here.spice\n.end\n")
    header = tmp_path / "h.spice"
    header.write_text("* h\n")
    with pytest.raises(model.ModelError, match="nothing_here.spice not found"):
        model.compose_deck(deck, header, CASES / "cells.spice", "t")


def test_compose_deck_for_the_block_benches():
    """ota1_loop, ota2_loop and noise compose on a netlist that holds integ1 flat (as drawn):
    the deck's integ1 include goes, its inner nets take the extraction's names. (settle
    includes build/netlist/, which `make netlist` writes: it runs in model_ramp itself.)"""
    header = CASES / "header.spice"
    for bench in ("ota1_loop", "ota2_loop", "noise"):
        text = model.compose_deck(model.BENCHES / f"{bench}.sp", header, CASES / "cells.spice", bench)
        assert "integ1.spice" not in text
        assert "xi1.xota.vbn" not in text and "xi1.xnet.bp0" not in text
        if bench != "ota2_loop":
            assert "v(xi1.xota_vbn)" in text


# ---- mismatch sigma -------------------------------------------------------------------------

def test_card_sigma_from_the_kit():
    a, card = model.card_sigma(CASES / "header.spice")
    assert a == 0.01 and card.name == "capacitors_mod_mismatch.lib"


def test_card_sigma_refuses_a_header_without_the_capacitors(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* h\n.lib /x/cornerMOShv.lib mos_tt\n")
    with pytest.raises(model.ModelError, match="cornerCAP"):
        model.card_sigma(header)


def test_unit_areas_extracted_and_schematic():
    extracted = ("X46 xnet_tp xnet_bp0 cap_cmim l=23.5u w=23.5u\n"
                 "X47 xnet_tp xnet_bp1 cap_cmim l=23.5u w=23.5u\n"
                 "X48 xnet_tp xnet_bp2 cap_cmim l=20u w=20u\n"
                 "X352 xnet_tn xnet_bn0 cap_cmim l=23.5u w=23.5u\n"
                 "X353 xnet_tn xnet_bn1 cap_cmim l=23.5u w=23.5u\n"
                 "X354 xnet_tn xnet_bn2 cap_cmim l=23.5u w=23.5u\n"
                 "X1 VSS VSS cap_cmim l=23.5u w=23.5u\nX2 VGP OUTP cap_cmim l=23.5u w=23.5u\n")
    areas = model.unit_areas_um2(extracted)
    assert areas == pytest.approx([1104.5, 1104.5, 400 + 552.25])
    schematic = "\n".join(f"XCS{s}{k} T{s} B{s}{k} cap_cmim w=23.5u l=23.5u m=1"
                          for s in "PN" for k in range(3))
    assert model.unit_areas_um2(schematic) == pytest.approx([1104.5] * 3)
    # sigma of a unit (both halves averaged) from the card: 0.01/sqrt(1104.5) = 0.0301%
    assert 0.01 / math.sqrt(areas[0]) == pytest.approx(3.009e-4, rel=1e-3)
    with pytest.raises(model.ModelError, match="every DAC unit"):
        model.unit_areas_um2(extracted.replace("xnet_bp2", "xnet_q").replace("xnet_bn2", "xnet_q"))


def test_comparator_bound_from_the_row():
    assert model.comparator_bound_v() == pytest.approx(0.015)


# ---- the worst pick -----------------------------------------------------------------------

def test_patterns_are_all_eight():
    p = model.patterns()
    assert len(set(p)) == 8 and p[0] == (1, 1, 1) and all(set(x) <= {1, -1} for x in p)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_rms_in_either_order(order):
    results = [{"rms": 1.2e-4, "tag": "a"}, {"rms": 1.9e-4, "tag": "b"}, {"rms": 0.7e-4, "tag": "c"}]
    assert model.worst(results[::order])["tag"] == "b"
    with pytest.raises(model.ModelError):
        model.worst([])


def test_block_figures_refuse_an_integrator_that_does_not_step(tmp_path):
    """A settle record whose x1 moves -0.09 V where the bench applies +0.4 V."""
    t = np.linspace(0, 400e-9, 4001)
    clk = np.where((t % 78.125e-9) < 39.0625e-9, 1.2, 0.0)
    p2 = np.where(clk > 0, 0.0, 3.3)
    rsti = np.where(t < 100e-9, 3.3, 0.0)
    x1 = np.where(t > 125e-9, -0.09, 0.0)   # inside the phi2 after the release (117..156 ns)
    (tmp_path / "settle").mkdir()
    np.savetxt(tmp_path / "settle" / "settle.txt",
               np.column_stack([t, clk, t, p2, t, rsti, t, x1]), fmt="%.9e")
    for bench in ("ota1_loop", "ota2_loop"):
        (tmp_path / bench).mkdir()
        (tmp_path / bench / "run.log").write_text("a0_db = 70\ntau_ns = 2\nugf_mhz = 80\ndm_pm_deg = 80\n")
    corner = {"name": "tt", "temp": 27.0, "cap": "typ", "vdd": 3.3, "vddd": 1.2}
    with pytest.raises(model.ModelError, match="does not integrate its step"):
        model.block_figures(tmp_path, corner)


# ---- element rotation of the first DAC (ROT, architecture.md section 9) -------------------------

def rotated_level(d, p, span=0.9, e=(0.0, 0.0, 0.0)):
    """DAC level of the decisions d with pointer p: unit j takes d_((j - p) mod 3)."""
    return level([d[(j - p) % 3] for j in range(3)], span, e)


def test_rotated_units_cycle_by_cycle(step_vvp, tmp_path):
    """ROT high, units 1%, -2%, 3%: each cycle's level from the units that the pointer selects,
    e_j with unit j; p <- (p + popcount(d)) mod 3 after the level is taken, R its one-hot."""
    e = (0.01, -0.02, 0.03)
    u = 0.13
    rows = steps(step_vvp, u, 12, params_file(tmp_path / "p.txt", e0=e[0], e1=e[1], e2=e[2]),
                 rot=1, with_r=True)
    x1 = x2 = 0.0
    p = 0
    assert rows[0][3] == (1, 0, 0)      # the reset edge leaves p at 0
    moved = set()
    for k in range(1, 13):
        d = rows[k - 1][2]
        x1, x2 = x1 + (1 + sum(e) / 3) * u - rotated_level(d, p, e=e), x2 + 3.0 / 7.0 * x1
        assert rows[k][0] == pytest.approx(x1, rel=1e-12)
        assert rows[k][1] == pytest.approx(x2, rel=1e-12)
        p = (p + sum(d)) % 3
        moved.add(p)
        assert rows[k][3] == tuple(int(j == p) for j in range(3)), k
    assert moved == {0, 1, 2}           # the pointer visits every unit in these cycles


def test_rot_low_holds_the_pointer_at_zero(step_vvp, tmp_path):
    e = (0.01, -0.02, 0.03)
    rows = steps(step_vvp, 0.13, 6, params_file(tmp_path / "p.txt", e0=e[0], e1=e[1], e2=e[2]),
                 rot=0, with_r=True)
    assert all(row[3] == (1, 0, 0) for row in rows)
    assert rows == steps(step_vvp, 0.13, 6, params_file(tmp_path / "p.txt", e0=e[0], e1=e[1], e2=e[2]),
                         with_r=True)


def test_an_undriven_rot_stops_the_model(step_vvp):
    done = subprocess.run(["vvp", "-n", str(step_vvp), "+u=0.1", "+cycles=2", "+rot=z"],
                          capture_output=True, text=True)
    assert "ROT is z at a CLK rise" in done.stdout + done.stderr
    assert "edge 1" not in done.stdout


def test_ideal_rotation_is_the_rot_low_output_exactly(vvp, tmp_path):
    """Ideal units: ROT high gives every frame's u_hat of ROT low, which is column.decimate's
    ideal loop (the ramp bench also checks the sequencer's R0..R2 against the model's R)."""
    u, low, _ = model.run_model(vvp, None, tmp_path / "low.csv", -0.8, 0.8, 81)
    _, high, _ = model.run_model(vvp, None, tmp_path / "high.csv", -0.8, 0.8, 81, rot=True)
    assert np.array_equal(low, high)
    assert np.max(np.abs(high - decimate(ideal_loop(u, IDEAL_GAINS, rot=True)[0]))) < 1e-9


@pytest.mark.parametrize("e", [(0.004, -0.003, 0.001), (0.001, -0.003, 0.004)])
def test_model_with_units_is_decimates_loop_in_both_modes(vvp, tmp_path, e):
    """Unequal units in both orders: the model's u_hat, ROT low and high, equals column.decimate's
    loop with the same unit errors (e_j following unit j), frame by frame; rotation moves it."""
    path = params_file(tmp_path / "p.txt", e0=e[0], e1=e[1], e2=e[2])
    out = {}
    for rot in (False, True):
        u, out[rot], _ = model.run_model(vvp, path, tmp_path / f"r{rot}.csv", -0.72, 0.72, 61, rot)
        codes, _, _ = ideal_loop(u, IDEAL_GAINS, unit_errors=e, rot=rot)
        assert np.max(np.abs(out[rot] - decimate(codes))) < 1e-9, rot
    assert np.max(np.abs(out[True] - out[False])) > 1e-4


@pytest.mark.parametrize("rot", ["1", 2, None])
def test_run_model_refuses_a_bad_mode(vvp, tmp_path, rot):
    with pytest.raises(model.ModelError, match="ROT must be"):
        model.run_model(vvp, None, tmp_path / "o.csv", 0.1, rot=rot)


def test_the_ramp_bench_refuses_a_missing_mode(vvp, tmp_path):
    done = subprocess.run(["vvp", "-n", str(vvp), f"+out={tmp_path / 'o.csv'}", "+points=1",
                           "+lo=0.1"], capture_output=True, text=True)
    assert "give +rot=0 or +rot=1" in done.stdout + done.stderr


def test_rotated_units_of_the_model_match_decimate():
    # the model's case (p 0: u = d; p 1: u0 = d2, u1 = d0, u2 = d1; p 2: u0 = d1, u1 = d2,
    # u2 = d0) is unit j <- d_((j - p) mod 3), the selection of column.decimate
    for code in range(4):
        d = [int(i < code) for i in range(3)]
        for p in range(3):
            units = [d[(j - p) % 3] for j in range(3)]
            # a frame of codes that leaves the pointer at p, then this code
            lead = {0: [], 1: [1], 2: [2]}[p]
            assert rotated_units(lead + [code], True)[-1].tolist() == units


# ---- model_ramp with both modes, the block runs stood in for ---------------------------------

def stand_in_blocks(monkeypatch, params_extra=None):
    """model_ramp and agreement without ngspice: the ideal parameters, units of area 1 um2 and
    a card A of 1%/3, so that 3 sigma is 1%; no comparator offset, no noise."""
    def corner_parameters(folder, header, netlist, corner, share=None):
        params = dict(model.IDEAL, **(params_extra or {}))
        folder.mkdir(parents=True, exist_ok=True)
        model.write_params(folder / "params.txt", params)
        blocks = {name: 1.0 for name in ("ota1_loop.a0_db", "ota1_loop.tau_ns", "ota2_loop.a0_db",
                                         "ota2_loop.tau_ns", "settle.settle_ns", "settle.window_ns",
                                         "noise.total_uv")}
        blocks["cpu_s"] = 0.0
        return params, {}, blocks
    monkeypatch.setattr(model, "corner_parameters", corner_parameters)
    monkeypatch.setattr(model, "card_sigma", lambda header: (0.01 / 3, "card"))
    monkeypatch.setattr(model, "unit_areas_um2", lambda text: [1.0, 1.0, 1.0])
    monkeypatch.setattr(model, "comparator_bound_v", lambda: 0.0)


def test_model_ramp_prints_both_modes_from_one_set_of_block_runs(tmp_path, monkeypatch):
    """Two DAC patterns (+1%, -1%, +1% and the other signs), 200 points: each mode's worst rms
    and peak are column.decimate's loop with those units, corrected by column.ramp."""
    stand_in_blocks(monkeypatch)
    monkeypatch.setattr(model, "patterns", lambda: [(1, -1, 1), (-1, 1, -1)])
    monkeypatch.setattr(model, "RAMP_POINTS", 200)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    lines = []
    pick, pick_rot = model.model_ramp(tmp_path, "h", netlist, {"name": "tt"}, out=lines.append)
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found[name] = float(value)
    u = np.linspace(-model.RAMP_HALF_V, model.RAMP_HALF_V, 200)
    want = {}
    for rot in (False, True):
        rms = [ramp.rms_and_peak(u, decimate(ideal_loop(u, IDEAL_GAINS, unit_errors=[s * 0.01 for s in dac],
                                                        rot=rot)[0])) for dac in [(1, -1, 1), (-1, 1, -1)]]
        want[rot] = max(rms)   # the larger rms and its peak
    assert found["rms_error_mv"] == pytest.approx(want[False][0] * 1e3, rel=1e-5)
    assert found["peak_error_mv"] == pytest.approx(want[False][1] * 1e3, rel=1e-5)
    assert found["rms_error_rot_mv"] == pytest.approx(want[True][0] * 1e3, rel=1e-5)
    assert found["peak_error_rot_mv"] == pytest.approx(want[True][1] * 1e3, rel=1e-5)
    assert found["rms_error_rot_mv"] < found["rms_error_mv"] / 3     # 1% units: rotation shapes them
    assert found["dac_error_ppm_0"] == pytest.approx(10000 * pick["dac"][0])
    assert found["dac_error_ppm_rot_0"] == pytest.approx(10000 * pick_rot["dac"][0])
    # every ROT-low figure of before, and the ROT-high ones beside them
    for name in ("rms_error_mv", "peak_error_mv", "peak_error_any_pattern_mv", "max_abs_x1_v",
                 "model_cpu_s", "blocks_cpu_s", "peak_error_any_pattern_rot_mv"):
        assert name in found
    assert (tmp_path / "worst_pattern.txt").read_text().strip() == pick["tag"]
    assert (tmp_path / "worst_pattern_rot.txt").read_text().strip() == pick_rot["tag"]
    for result in (pick, pick_rot):
        assert (tmp_path / "model" / f"ramp_{result['tag']}.csv").exists()
        assert (tmp_path / "model" / f"ramp_rot_{result['tag']}.csv").exists()
    # one parameter file a pattern, both modes read it: 4 pattern pairs, 4 files
    assert len(list((tmp_path / "model").glob("params_*.txt"))) == 4


def test_agreement_runs_the_model_in_the_converters_mode(tmp_path, monkeypatch):
    """Units 0.4%, -0.3%, 0.1% in the stand-in parameter file: the model's u_hat at u = -0.41 is
    column.decimate's loop in the mode asked for, and differs between the modes."""
    e = (0.004, -0.003, 0.001)
    stand_in_blocks(monkeypatch, {"e0": e[0], "e1": e[1], "e2": e[2]})
    got = {}
    for rot in (False, True):
        diff, got[rot], _ = model.agreement(tmp_path / f"m{rot}", -0.41, 0.0, "h", "n", {"name": "tt"}, rot=rot)
        assert got[rot] == pytest.approx(decimate(ideal_loop(-0.41, IDEAL_GAINS, unit_errors=e, rot=rot)[0]), abs=1e-9)
        assert diff == pytest.approx(abs(got[rot]) / 1.6 * 100)
    assert got[True] != pytest.approx(got[False], abs=1e-5)
    with pytest.raises(model.ModelError, match="ROT must be"):
        model.agreement(tmp_path / "bad", -0.41, 0.0, "h", "n", {"name": "tt"}, rot="1")
    assert not (tmp_path / "bad").exists()     # refused before any block run
