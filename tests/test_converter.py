"""column.converter: frames, decimated values, errors and power from a synthetic bench record."""

import numpy as np
import pytest

from column import converter

T = 78.125e-9
VDDD = 1.2
VDD = 3.3


def record(frame_codes, inputs, iavdd=-1e-3, idvdd=-1e-4, gap=3, lead=5):
    """A record like the bench's: CLK rises at k*T, codes change at rising edges, VALID high
    for each frame's 64 codes, a gap of `gap` cycles between frames."""
    steps = []
    for codes, u in zip(frame_codes, inputs):
        steps += [(None, u)] * gap + [(code, u) for code in codes]
    steps = [(None, inputs[0])] * lead + steps + [(None, inputs[-1])] * 4
    times, columns = [], {name: [] for name in converter.VECTORS}
    for k, (code, u) in enumerate(steps):
        for phase, clk in ((0.02, VDDD), (0.48, VDDD), (0.52, 0.0), (0.98, 0.0)):
            times.append((k + phase) * T)
            columns["clk"].append(clk)
            columns["code0"].append(VDDD * ((code or 0) & 1))
            columns["code1"].append(VDDD * (((code or 0) >> 1) & 1))
            columns["valid"].append(VDDD * (code is not None))
            columns["ready"].append(VDDD)
            columns["inps"].append(1.5 + u / 2)
            columns["inns"].append(1.5 - u / 2)
            columns["iavdd"].append(iavdd)
            columns["idvdd"].append(idvdd)
    return {name: (np.array(times), np.array(values)) for name, values in columns.items()}


def write(path, rec, names=converter.VECTORS):
    rows = np.column_stack([part for name in names for part in rec[name]])
    np.savetxt(path, rows, fmt="%.9e")


def write_run(folder, rec, rot=False):
    """The four records of a run: codes, decisions and DAC units that agree with them (units
    in the mode rot), flat states."""
    write(folder / "codes.txt", rec)
    write(folder / "decisions.txt", decided_record(rec), converter.DECISIONS)
    write(folder / "units.txt", units_record(rec, rot), converter.UNITS)
    t = rec["clk"][0]
    write(folder / "states.txt", {"x1": (t, 0.1 * np.sin(t * 1e6)), "x2": (t, 0.05 + 0 * t)}, converter.STATES)


def test_known_frames_and_power():
    # All codes 2: v = +0.3 V, u_hat = 0.3 exactly. Input 0.31 V: error -0.625 %FS.
    # All codes 0: v = -0.9 V; input -0.79 V: error (-0.9 + 0.79)/1.6 = -6.875 %FS.
    rec = record([[2] * 64, [0] * 64], [0.31, -0.79])
    results, power = converter.analyse(rec, VDD, VDDD)
    assert [round(r["u_hat"], 9) for r in results] == [0.3, -0.9]
    assert results[0]["error_pct_fs"] == pytest.approx(-0.625, abs=1e-6)
    assert results[1]["error_pct_fs"] == pytest.approx(-6.875, abs=1e-6)
    assert results[1]["u"] == pytest.approx(-0.79, abs=1e-9)
    # 1 mA at 3.3 V and 0.1 mA at 1.2 V: 3.42 mW (a swapped sign or supply would differ)
    assert power == pytest.approx(3.42, rel=1e-9)


def test_codes_in_both_orders_weigh_differently():
    # w_n = 64 - n: a 3 in the first cycle weighs 64, in the last 1.
    first = [3] + [1] * 63
    last = [1] * 63 + [3]
    (a,), _ = converter.analyse(record([first], [0.0]), VDD, VDDD)
    (b,), _ = converter.analyse(record([last], [0.0]), VDD, VDDD)
    assert a["u_hat"] == pytest.approx(-0.3 + 1.2 * 64 / 2080, abs=1e-12)
    assert b["u_hat"] == pytest.approx(-0.3 + 1.2 * 1 / 2080, abs=1e-12)


def test_file_round_trip(tmp_path):
    rec = record([[1] * 64], [-0.3])
    write(tmp_path / "codes.txt", rec)
    read = converter.read_wrdata(tmp_path / "codes.txt", converter.VECTORS)
    (result,), _ = converter.analyse(read, VDD, VDDD)
    assert result["u_hat"] == pytest.approx(-0.3, abs=1e-12)


def test_short_frame_is_refused():
    rec = record([[2] * 63], [0.3])
    with pytest.raises(ValueError, match="63 valid codes"):
        converter.analyse(rec, VDD, VDDD)


def test_missing_and_garbled_records(tmp_path):
    with pytest.raises(ValueError, match="no such record"):
        converter.read_wrdata(tmp_path / "absent.txt", converter.VECTORS)
    rec = record([[2] * 64], [0.3])
    write(tmp_path / "codes.txt", rec)
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 8: not a number"):
        converter.read_wrdata(tmp_path / "bad.txt", converter.VECTORS)
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-2])
    (tmp_path / "cut.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 4: 16 columns"):
        converter.read_wrdata(tmp_path / "cut.txt", converter.VECTORS)


def test_no_frame_is_refused():
    rec = record([], [0.0])
    with pytest.raises(ValueError):
        converter.analyse(rec, VDD, VDDD)


def cut(rec, t_end):
    """The record up to t_end, as a run that ngspice stopped there would leave it."""
    return {name: (t[t <= t_end], v[t <= t_end]) for name, (t, v) in rec.items()}


def test_partial_drops_only_a_frame_cut_short():
    # Frames of codes 2 (+0.3 V) and 0 (-0.9 V), then a third frame stopped after 20 codes.
    rec = record([[2] * 64, [0] * 64, [3] * 64], [0.3, -0.9, 0.9], gap=3, lead=5)
    stopped = cut(rec, (5 + 3 + 64 + 3 + 64 + 3 + 20) * T)
    with pytest.raises(ValueError, match="valid codes, not 64"):
        converter.analyse(stopped, VDD, VDDD)
    assert converter.cut_short(stopped, VDDD) and not converter.cut_short(rec, VDDD)
    results, _ = converter.analyse(stopped, VDD, VDDD, partial=True)
    assert [round(r["u_hat"], 9) for r in results] == [0.3, -0.9]
    # A record that ends between frames loses nothing under partial.
    between = cut(rec, (5 + 3 + 64 + 1.5) * T)
    assert not converter.cut_short(between, VDDD)
    (only,), _ = converter.analyse(between, VDD, VDDD, partial=True)
    assert only["u_hat"] == pytest.approx(0.3, abs=1e-12)


def supplies(monkeypatch, frames=None):
    """The supplies that signoff sets, and SIGNOFF_FRAMES where a row would set it."""
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    if frames is None:
        monkeypatch.delenv("SIGNOFF_FRAMES", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_FRAMES", frames)


def test_partial_run_prints_and_still_fails(tmp_path, monkeypatch, capsys):
    rec = record([[2] * 64, [3] * 64], [0.3, 0.9])
    write_run(tmp_path, cut(rec, (5 + 3 + 64 + 3 + 10) * T))
    supplies(monkeypatch)
    with pytest.raises(SystemExit, match="holds 1 whole frames, the bench runs 2"):
        converter.main(["converter", str(tmp_path), "--partial"])
    out = capsys.readouterr().out
    assert "u_hat_1 = 0.300000" in out and "frames_cut = 1" in out
    with pytest.raises(SystemExit, match="usage"):
        converter.main(["converter", str(tmp_path), "--partal"])


def decided_record(rec, wrong=(), first_s1=0.0):
    """Driver nodes that hold each cycle's decision from the strobe (CLK fall) to the next one:
    the code read at a falling edge was registered at the rise half a period before, from the
    nodes set at the fall before that. `wrong` lists (frame, cycle) whose node count is off by
    one; s1 holds first_s1 everywhere."""
    t = rec["clk"][0]
    counts = np.zeros_like(t)
    for f, (codes, reads) in enumerate(converter.frames(rec, VDDD, partial=True)):
        for n, (code, read) in enumerate(zip(codes, reads)):
            if (f, n) in wrong:
                code = code + 1 if code < 3 else code - 1
            counts[(t > read - T) & (t <= read)] = code
    nodes = {f"d{k}": (t, np.where(counts > k, VDD, 0.0)) for k in range(3)}
    nodes.update({f"s{k}": (t, np.full_like(t, first_s1)) for k in range(3)})
    return nodes


def units_record(rec, rot=False, wrong=(), stuck=()):
    """The first DAC's gates DP_j, DN_j (AVDD) as the bench saves them: both low in phi1; in the
    phi2 that each code steers (the low half-cycle ending at the rise that registered it)
    DP_j = s_j and DN_j = not s_j, s the frame's rotated_units in the mode rot. `wrong` lists
    (frame, cycle) whose selection moves by one unit (popcount kept where it can be), `stuck`
    (frame, cycle, j) whose unit j has both gates high."""
    from column.decimate import rotated_units
    t = rec["clk"][0]
    sel = np.zeros((len(t), 3))
    on = np.zeros((len(t), 3))
    for f, (codes, reads) in enumerate(converter.frames(rec, VDDD, partial=True)):
        picked = rotated_units(np.asarray(codes, dtype=int), rot)
        for n, read in enumerate(reads):
            s = picked[n].copy()
            if (f, n) in wrong:
                s = np.roll(s, 1) if 0 < s.sum() < 3 else 1 - s
            inside = (t > read - T) & (t < read - T / 2)
            sel[inside] = s
            on[inside] = 1
            for ff, nn, j in stuck:
                if (ff, nn) == (f, n):
                    sel[inside, j] = 2      # both gates high
    nodes = {}
    for j in range(3):
        nodes[f"dp{j}"] = (t, VDD * on[:, j] * (sel[:, j] >= 1))
        nodes[f"dn{j}"] = (t, VDD * on[:, j] * (sel[:, j] != 1))
    return nodes


def test_decisions_count_mismatches_and_first_strobe():
    frames = [[2] * 64, [1, 3] * 32]
    rec = record(frames, [0.31, 0.05])
    found = converter.frames(rec, VDDD)
    good = decided_record(rec, first_s1=0.02)
    mismatches, first = converter.decisions(rec, good, VDD, VDDD, found)
    assert mismatches == 0
    assert [values[1] for values in first] == pytest.approx([0.02, 0.02], abs=1e-12)
    bad = decided_record(rec, wrong=[(0, 5), (1, 63)])
    assert converter.decisions(rec, bad, VDD, VDDD, found)[0] == 2
    # a comparator input that counts cycles: the first strobe is the CLK fall one period
    # before the first code is read, so it reads the count of the cycle before that read
    t = rec["clk"][0]
    good["s0"] = (t, 1e-3 * np.floor(t / T))
    _, first = converter.decisions(rec, good, VDD, VDDD, found)
    for (codes, reads), values in zip(found, first):
        assert values[0] == pytest.approx(1e-3 * (np.floor(reads[0] / T) - 1), abs=1e-12)


def test_swings_take_the_largest_magnitude_of_either_sign():
    rec = record([[2] * 64], [0.3])
    found = converter.frames(rec, VDDD)
    t = rec["clk"][0]
    inside = (t > found[0][1][10]) & (t < found[0][1][11])
    x1 = np.where(inside, -0.7, 0.2)
    x2 = np.where(inside, 0.4, -0.1)
    assert converter.swings({"x1": (t, x1), "x2": (t, x2)}, found) == pytest.approx([0.7, 0.4])
    assert converter.swings({"x1": (t, -x1), "x2": (t, -x2)}, found) == pytest.approx([0.7, 0.4])


def test_summer_division_from_the_units(tmp_path):
    (tmp_path / "g.toml").write_text("[units]\ncb = 3\nck1 = 6\nck2 = 6\ncr = [-1, 0, 1]\n")
    assert converter.summer_division(tmp_path / "g.toml") == pytest.approx(5.0)
    (tmp_path / "h.toml").write_text("[units]\ncb = 3\nck1 = 6\n")
    with pytest.raises(KeyError):
        converter.summer_division(tmp_path / "h.toml")


def test_main_prints_every_figure_and_needs_every_record(tmp_path, monkeypatch, capsys):
    frames = [[2] * 64, [1] * 64]
    rec = record(frames, [0.3, -0.3])
    write_run(tmp_path, rec)
    # SIGNOFF_FRAMES unset: the deck's two frames
    supplies(monkeypatch)
    converter.main(["converter", str(tmp_path)])
    out = capsys.readouterr().out
    for line in ("u_hat_1 = 0.300000", "u_hat_2 = -0.300000", "code_mismatches = 0",
                 "max_abs_x2_v = 0.0500", "max_error_pct_fs = 0.0000", "frames = 2",
                 "first_y_v_1 = 0.0000", "first_s2_mv_2 = 0.00", "first_x2_v_2 = 0.0500",
                 "end_x2_v_1 = 0.0500", "frame_spread_pct_fs = 37.5000"):
        assert line in out
    # a row that asks for one frame fails on a record of two, after the figures
    supplies(monkeypatch, "1")
    with pytest.raises(SystemExit, match="holds 2 whole frames, the bench runs 1"):
        converter.main(["converter", str(tmp_path)])
    assert "u_hat_2 = -0.300000" in capsys.readouterr().out
    (tmp_path / "decisions.txt").unlink()
    with pytest.raises(SystemExit, match="decisions.txt: no such record"):
        converter.main(["converter", str(tmp_path)])


def test_one_frame_record_against_two_and_one(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, record([[2] * 64], [0.3]))
    for frames in (None, "2"):
        supplies(monkeypatch, frames)
        with pytest.raises(SystemExit, match="holds 1 whole frames, the bench runs 2"):
            converter.main(["converter", str(tmp_path)])
        assert "u_hat_1 = 0.300000" in capsys.readouterr().out
    supplies(monkeypatch, "1")
    converter.main(["converter", str(tmp_path)])
    out = capsys.readouterr().out
    assert "frames = 1" in out and "frame_spread_pct_fs = 0.0000" in out


def test_expected_frames_from_the_row():
    assert converter.expected_frames({}) == 2
    assert converter.expected_frames({"SIGNOFF_FRAMES": "1"}) == 1
    assert converter.expected_frames({"SIGNOFF_FRAMES": "3"}) == 3


@pytest.mark.parametrize("text", ["two", "0", "1.5", "", "-2", "inf", "nan"])
def test_garbled_frames_stop_the_script(text, tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError, match="SIGNOFF_FRAMES = .* is not a whole number of frames of at least 1"):
        converter.expected_frames({"SIGNOFF_FRAMES": text})
    write_run(tmp_path, record([[2] * 64, [2] * 64], [0.3, 0.3]))
    supplies(monkeypatch, text)
    with pytest.raises(SystemExit, match="converter: SIGNOFF_FRAMES"):
        converter.main(["converter", str(tmp_path)])
    assert capsys.readouterr().out == ""


def figure_lines(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


@pytest.mark.parametrize("order", [1, -1])
def test_every_frame_is_judged_and_the_worst_picked_in_either_order(order, tmp_path, monkeypatch, capsys):
    # Frame a: all codes 2, u_hat = 0.3, input 0.31 V: error -0.625 %FS, the worst.
    # Frame b: a 3 first, weight 64 of 2080: u_hat = 0.3 + 0.6 * 64/2080 = 0.318462,
    # error +0.0084615/1.6 = +0.5288 %FS. A max without abs picks b.
    # Spread 0.6 * 64/2080 / 1.6 = 1.1538 %FS, in either order.
    a, b = ([2] * 64, 0.31), ([3] + [2] * 63, 0.31)
    frames, inputs = zip(*[a, b][::order])
    write_run(tmp_path, record(list(frames), list(inputs)))
    supplies(monkeypatch)
    converter.main(["converter", str(tmp_path)])
    out = figure_lines(capsys.readouterr().out)
    first, second = ("1", "2")[::order]
    assert out[f"u_hat_{first}"] == "0.300000" and out[f"u_hat_{second}"] == "0.318462"
    assert out[f"error_pct_fs_{first}"] == "-0.6250" and out[f"error_pct_fs_{second}"] == "0.5288"
    assert out[f"first_code_{first}"] == "2" and out[f"first_code_{second}"] == "3"
    assert out["max_error_pct_fs"] == "0.6250"
    assert out["frame_spread_pct_fs"] == "1.1538"
    assert out["frames"] == "2" and out["code_mismatches"] == "0"


def counting_states(rec):
    """x1 = +1 mV and x2 = -2 mV times the CLK cycle count: each strobe reads its own cycle."""
    t = rec["clk"][0]
    cycle = np.floor(t / T)
    return {"x1": (t, 1e-3 * cycle), "x2": (t, -2e-3 * cycle)}


def test_states_at_the_first_and_last_strobe_of_each_frame(tmp_path, monkeypatch, capsys):
    # lead 5, gap 3: frame 1 reads codes at the CLK falls of cycles 8..71, frame 2 at 75..138.
    # A code is decided at the fall a period before its read: cycles 7 and 70, then 74 and 137.
    rec = record([[2] * 64, [1] * 64], [0.3, -0.3])
    found = converter.frames(rec, VDDD)
    held = converter.frame_states(counting_states(rec), found)
    assert held[0] == pytest.approx((0.007, -0.014, 0.070, -0.140), abs=1e-12)
    assert held[1] == pytest.approx((0.074, -0.148, 0.137, -0.274), abs=1e-12)
    write_run(tmp_path, rec)
    write(tmp_path / "states.txt", counting_states(rec), converter.STATES)
    supplies(monkeypatch)
    converter.main(["converter", str(tmp_path)])
    out = figure_lines(capsys.readouterr().out)
    assert [out[f"{name}_v_1"] for name in ("first_x1", "first_x2", "end_x1", "end_x2")] == \
        ["0.0070", "-0.0140", "0.0700", "-0.1400"]
    assert [out[f"{name}_v_2"] for name in ("first_x1", "first_x2", "end_x1", "end_x2")] == \
        ["0.0740", "-0.1480", "0.1370", "-0.2740"]


def test_states_that_miss_a_strobe_are_refused():
    rec = record([[2] * 64, [1] * 64], [0.3, -0.3])
    found = converter.frames(rec, VDDD)
    states = counting_states(rec)
    early = {name: (t[t < found[1][1][0]], v[t < found[1][1][0]]) for name, (t, v) in states.items()}
    with pytest.raises(ValueError, match="states.txt holds no x1 at the strobes of frame 2"):
        converter.frame_states(early, found)
