import importlib.util
import math
import re

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("syncgen_post", ROOT / "benches" / "syncgen.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 1.2
PER = 2.5
STEP = 0.005     # ns
EDGE = 0.02      # ns, 0 to 100 %
CURRENT = -1e-4  # A, drawn from the block's supply throughout
RELEASE = 5.12   # ns, 120 ps after the edge at 5 ns


def ramp(t, at, rising):
    """0 to 1 over EDGE from at, or 1 to 0."""
    x = min(1.0, max(0.0, (t - at) / EDGE))
    return x if rising else 1 - x


def level(t, rises, falls):
    """A wave that is high between each rise and the next fall, with EDGE-long ramps."""
    value = 0.0
    for r, f in zip(rises, falls):
        if t >= r:
            value = ramp(t, r, True) if t < f else ramp(t, f, False)
    return value


class Case:
    """An ideal oc_syncgen run: clk rises at 2.5 k ns, the counter steps Table 4.2 from 00 at
    its first edge, and from the fourth edge the state's s_i pulses LEAD after each edge."""

    def __init__(self, edges=24, lead=0.3, widths=None, skew=0.05, first=4):
        self.edges = [PER * k for k in range(1, edges + 1)]
        self.lead, self.skew, self.first = lead, skew, first
        self.widths = widths or {}
        self.states = []
        state = (0, 0)
        for _ in self.edges:
            self.states.append(state)
            state = post.next_state(*state)
        self.pulses = {i: [] for i in range(4)}     # (rise, fall) at the 50 % point
        for k, (edge, now) in enumerate(zip(self.edges, self.states)):
            if k >= first:
                width = self.widths.get(k, 1.2)
                self.pulses[2 * now[0] + now[1]].append((edge + lead, edge + lead + width))

    def bit(self, t, which):
        value = 0
        for edge, now in zip(self.edges, self.states):
            if t >= edge:
                value = now[which]
        return value * VDD

    def text(self):
        header = "time " + " ".join(post.COLUMNS)
        lines = [header]
        n = round((self.edges[-1] + PER / 2) / STEP)
        for j in range(n + 1):
            t = j * STEP
            clk = level(t, self.edges, [e + PER / 2 for e in self.edges])
            row = [VDD, clk * VDD, ramp(t, RELEASE, True) * VDD, self.bit(t, 1), self.bit(t, 0)]
            waves = []
            for i in range(4):
                # the 50 % points lie half an EDGE after the ramp's start
                rises = [r - EDGE / 2 for r, _ in self.pulses[i]]
                falls = [f - EDGE / 2 for _, f in self.pulses[i]]
                waves.append(level(t, rises, falls) * VDD)
            copies = []
            for i in range(4):
                rises = [r - EDGE / 2 + self.skew for r, _ in self.pulses[i]]
                falls = [f - EDGE / 2 + self.skew for _, f in self.pulses[i]]
                copies.append((1 - level(t, rises, falls)) * VDD)
            row += waves + copies + [CURRENT]
            lines.append(" ".join(f"{x:.6e}" for x in [t * 1e-9] + row))
        return "\n".join(lines) + "\n"


def edit_column(text, vector, change):
    """The data with one column rewritten: change(t in ns, value) gives the new value, or
    None to keep it."""
    lines = text.splitlines()
    column = 1 + post.COLUMNS.index(vector)
    out = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        new = change(float(values[0]) * 1e9, float(values[column]))
        if new is not None:
            values[column] = f"{new:.6e}"
        out.append(" ".join(values))
    return "\n".join(out) + "\n"


def judged(text):
    waves = post.read_waves(text)
    return post.judge(waves, post.supply(waves))


def figures(verdict):
    found = {}
    for line in post.report(verdict):
        if " = " in line and not line.startswith("note"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


@pytest.fixture(scope="module")
def clean():
    return Case().text()


def test_clean_case_by_hand(clean):
    verdict = judged(clean)
    found = figures(verdict)
    assert verdict.errors == []
    # the release follows the edge at 5 ns; pulses start at the fifth edge (12.5 ns), so the
    # 19 cycles from 12.5 ns to the last edge at 60 ns are judged
    assert found["cycles"] == 19
    assert found["release_ps"] == pytest.approx(120, abs=1)
    assert found["tpw_min_ns"] == pytest.approx(1.2, abs=0.002)
    assert found["tpw_max_ns"] == pytest.approx(1.2, abs=0.002)
    assert found["spacing_min_ns"] == pytest.approx(PER, abs=0.002)
    assert found["complement_skew_ns"] == pytest.approx(0.05, abs=0.002)
    # four settled cycles, then 12 of the 15 left make 3 periods of 10 ns at 0.1 mA and 1.2 V
    assert found["energy_fj"] == pytest.approx(1e-4 * VDD * 10e-9 * 1e15, rel=1e-3)


# WORST PICKS, IN BOTH ORDERS
@pytest.mark.parametrize("widths", [{6: 1.05, 15: 1.40}, {6: 1.40, 15: 1.05}], ids=["narrow_first", "wide_first"])
def test_widest_and_narrowest_pulse(widths):
    found = figures(judged(Case(widths=widths).text()))
    assert found["tpw_min_ns"] == pytest.approx(1.05, abs=0.002)
    assert found["tpw_max_ns"] == pytest.approx(1.40, abs=0.002)


@pytest.mark.parametrize("order", ["late_first", "late_last"])
def test_spacing_picks_both_ends(order):
    case = Case()
    early, late = (7, 17) if order == "late_first" else (17, 7)
    # one pulse 0.1 ns late stretches the spacing before it and shortens the one after it
    for i, pulses in case.pulses.items():
        case.pulses[i] = [(r + 0.1, f + 0.1) if abs(r - case.edges[late] - case.lead) < 1e-9 else (r, f)
                          for r, f in pulses]
    found = figures(judged(case.text()))
    assert found["spacing_max_ns"] == pytest.approx(PER + 0.1, abs=0.002)
    assert found["spacing_min_ns"] == pytest.approx(PER - 0.1, abs=0.002)


@pytest.mark.parametrize("late", [5, 16], ids=["late_copy_early", "late_copy_last"])
def test_largest_skew_of_any_copy(late):
    # every copy trails its signal by 0.05 ns, and one copy of one pulse by 0.2 ns
    case = Case()
    rise = case.edges[late] + case.lead
    (i,) = [i for i in range(4) if any(abs(r - rise) < 1e-9 for r, _ in case.pulses[i])]

    def late_copy(t, value):
        if rise - 1 < t < rise + 2:
            return (1 - level(t, [rise - EDGE / 2 + 0.2], [rise + 1.2 - EDGE / 2 + 0.2])) * VDD
        return None
    found = figures(judged(edit_column(case.text(), f"v(s{i}n)", late_copy)))
    assert found["complement_skew_ns"] == pytest.approx(0.2, abs=0.002)


# FAULTS THE BENCH MUST COUNT
def swap_pulses(case, k):
    """The pulse of cycle k moves to the next output."""
    rise = case.edges[k] + case.lead
    for i in range(4):
        hit = [p for p in case.pulses[i] if abs(p[0] - rise) < 1e-9]
        if hit:
            case.pulses[i].remove(hit[0])
            case.pulses[(i + 1) % 4].append(hit[0])
            case.pulses[(i + 1) % 4].sort()
            return


def test_swapped_output_is_counted():
    case = Case()
    swap_pulses(case, 9)
    verdict = judged(case.text())
    assert len(verdict.errors) == 2, verdict.errors


def test_missing_pulse_is_counted():
    case = Case()
    rise = case.edges[10] + case.lead
    for i in range(4):
        case.pulses[i] = [p for p in case.pulses[i] if abs(p[0] - rise) > 1e-9]
    assert any("0 times" in e for e in judged(case.text()).errors)


def test_counter_out_of_order_is_counted():
    case = Case()
    case.states[12] = (1, 1) if case.states[12] != (1, 1) else (0, 0)
    assert any("Table 4.2 gives" in e for e in judged(case.text()).errors)


def test_pulse_while_reset_is_low_is_counted():
    case = Case()
    case.pulses[2].insert(0, (3.0, 4.0))
    assert any("while rst_n is low" in e for e in judged(case.text()).errors)


# JUST PAST EACH LIMIT OF THE BENCH'S OWN
@pytest.mark.parametrize("height, counted", [(0.09, False), (0.11, True)])
def test_runt_at_ten_percent(height, counted):
    # a runt on s3 in cycle 10, where s2 pulses: its height as a share of VDD
    def runt(t, value):
        if 26.0 <= t <= 26.4:
            return height * VDD * ramp(t, 26.0, True) * ramp(t, 26.3, False)
        return None
    errors = judged(edit_column(Case().text(), "v(s3)", runt)).errors
    assert any("s3" in e for e in errors) == counted, errors


@pytest.mark.parametrize("share, counted", [(0.09, False), (0.11, True)])
def test_counter_bit_off_its_rail(share, counted):
    # c0 sags to a share of VDD below its high rail where cycle 9 (state 01) is sampled
    case = Case()
    at = case.edges[10] - post.STATE_AT_NS

    def sag(t, value):
        return (1 - share) * VDD if abs(t - at) < 0.1 and value > VDD / 2 else None
    errors = judged(edit_column(case.text(), "v(xdut.c0)", sag)).errors
    assert any("off its rails" in e for e in errors) == counted, errors


@pytest.mark.parametrize("first, late", [(5, False), (6, True)])
def test_first_pulse_deadline(first, late):
    # the release follows the edge at 5 ns (index 1); the pulse at index 5 is the fourth
    # edge after it, the last one allowed
    verdict = judged(Case(first=first).text())
    assert any("comes later than" in e for e in verdict.errors) == late


# DECK LENGTH
def deck_cycles_after_release():
    """Whole reference cycles that benches/syncgen.sp runs after the release."""
    deck = (ROOT / "benches" / "syncgen.sp").read_text()
    timing = re.search(r"(?m)^\.param per=([\d.]+)n t0=([\d.]+)n", deck)
    per, t0 = float(timing[1]), float(timing[2])
    cycles, delay = re.search(r"(?m)^\.param trel=\{t0\+(\d+)\*per\+(\d+)p\}", deck).groups()
    release = t0 + int(cycles) * per + int(delay) * 1e-3
    stop = float(re.search(r"(?m)^tran \S+ ([\d.]+)n ", deck)[1])
    # The kit inverters delay each edge by about 0.1 ns, so an edge needs 0.3 ns of run after it.
    edges = [t0 + k * per for k in range(1000) if t0 + k * per <= stop - 0.3]
    return sum(1 for a in edges[:-1] if a > release)


def test_deck_judges_16_cycles_at_the_latest_first_pulse():
    # Case releases after its edge at index 1, so n + 3 edges leave n cycles after the release.
    after = deck_cycles_after_release()
    latest = 2 + post.FIRST_WITHIN - 1
    verdict = judged(Case(edges=after + 3, first=latest).text())
    assert verdict.errors == []
    assert verdict.cycles == after - post.FIRST_WITHIN + 1 >= 16
    # one edge later
    assert judged(Case(edges=after + 3, first=latest + 1).text()).cycles == 0


# INPUT THAT MUST FAIL
@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "fewer than two"),
    (lambda lines: [lines[0].replace("v(xdut.c1)", "v(c1)")] + lines[1:], "columns"),
    (lambda lines: lines[:50] + [lines[50].rsplit(" ", 1)[0]] + lines[51:], "values, not"),
    (lambda lines: lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:], "not all numbers"),
    (lambda lines: lines[:50] + [lines[52], lines[51]] + lines[53:], "time runs back"),
    (lambda lines: lines[:50] + [lines[50].replace("1.200000e+00", "nan", 1)] + lines[51:], "not finite"),
    (lambda lines: [], "empty"),
], ids=["one_point", "wrong_column", "short_line", "garbled", "time_back", "nan", "empty"])
def test_garbled_data_fails(clean, edit, message):
    lines = clean.splitlines()
    with pytest.raises(post.BenchError, match=message):
        judged("\n".join(edit(lines)) + "\n")


def test_no_release_fails():
    text = edit_column(Case().text(), "v(rst_n)", lambda t, value: 0.0)
    with pytest.raises(post.BenchError, match="rst_n rises 0 times"):
        judged(text)


def test_missing_data_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["syncgen.py"]) == 1
    assert "syncgen.dat is missing" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["syncgen.py"]) == 1


def test_sequence_errors_print_as_notes(tmp_path, monkeypatch, capsys):
    case = Case()
    swap_pulses(case, 9)
    (tmp_path / "syncgen.dat").write_text(case.text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["syncgen.py"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "sequence_errors = 2" in lines
    assert not any(line.lower().startswith("error") for line in lines)


def test_main_prints_every_row_figure(tmp_path, monkeypatch, capsys, clean):
    (tmp_path / "syncgen.dat").write_text(clean)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["syncgen.py"]) == 0
    printed = capsys.readouterr().out
    for name in ("sequence_errors", "cycles", "tpw_min_ns", "tpw_max_ns", "spacing_min_ns",
                 "spacing_max_ns", "complement_skew_ns", "energy_fj"):
        assert f"\n{name} = " in "\n" + printed, name
    assert math.isfinite(figures(judged(clean))["energy_fj"])
