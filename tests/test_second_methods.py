"""Second methods for the figures of the regulator's command benches, each at one point (tt, 27 C).

Each figure that signoff takes as printed from benches/regulator.py is checked once against a
different way of getting it: a second bench or deck for dc.vout, line.line_reg, psrr.psrr_1mhz
and ripple.ripple, a hand model for load.dv, for the startup bench's settle, vpeak, vref_refok,
vout_pgood and vout_pgood_high a second run of its deck with more vectors, read by the code here,
with the soft start's ramp against a hand figure, and for the brownout bench's vout_pgood and
vout_pgood_high a second run of its two decks, read here. The tolerances catch a factor of 2 and a
swapped sign; each test says why its tolerance is what it is.
"""

import math
from pathlib import Path

import numpy as np
import pytest

from akis import benchsim, budget, sizing, waveform
from test_regulator import NETLIST, bench, header_text, run_bench

ROOT = Path(__file__).resolve().parent.parent


def settled_deck(tmp_path, vdd, iload, cload, analysis, source):
    """A deck that starts from the settled block: the bench's own settling transient, then an
    operating point from its last point, then the given analysis with VRAW from source."""
    cells = NETLIST.read_text()
    head = header_text(vdd, iload, cload)
    workdir = tmp_path / f"settle_{vdd}"
    nodes = bench.settle(head, cells, [], workdir, bench.DUT)
    text = "\n".join(["* second method", head, cells, bench.DUT, *nodes, source, "iload vout 0 {iload}",
                      "cload vout 0 {cload}", ".control", *analysis, ".endc", ".end"])
    return text, workdir


# DC.VOUT

def test_dc_vout_against_twice_vref_of_the_tc_bench(tmp_path):
    """VOUT = (1 + Rf0/Rf1) VREF = 2 VREF with Rf0 = Rf1 (eq. (5) of "Regulated Voltage Supply for
    Passive RFID Tag"). The tc bench reads VREF alone at 27 C; the dc bench VOUT at tt, 2.0 V, no
    load. They differ by the OTA's offset and the divider's ratio, a few mV: within 1 %, which
    catches a divider of other than 1:1 and a VOUT of VREF or 4 VREF."""
    assert NETLIST.exists(), "run make netlists first"
    vout = run_bench(tmp_path / "dc", "dc", vdd=2.0, cload="10p")["vout"]
    tc = run_bench(tmp_path / "tc", "tc", vdd=2.0)
    assert vout == pytest.approx(2 * tc["vref_room"], rel=0.01)


# LINE.LINE_REG

def operating_vout(tmp_path, vdd):
    text, workdir = settled_deck(tmp_path, vdd, "50u", "10p", ["op", "print v(vout)"], "vraw vraw 0 {vdd}")
    output = benchsim.ngspice(text, workdir, "op", recovered=True)
    return bench.printed_values(output, ["v(vout)"])["v(vout)"]


def test_line_regulation_against_an_operating_point_pair(tmp_path):
    """The line bench reads VOUT in two transient windows, at 1.5 V and 500 us after a ramp to
    3.0 V. Two operating points, each started from its own settled transient, give the same
    DC figure |VOUT(3.0 V) - VOUT(1.5 V)| / 1.5 V at tt, 50 uA. Within 30 %: the figure is some
    mV/V, and a factor of 2 or a figure in V/V would fail."""
    assert NETLIST.exists(), "run make netlists first"
    line = run_bench(tmp_path / "line", "line", iload="50u", cload="10p")["line_reg"]
    pair = abs(operating_vout(tmp_path, 3.0) - operating_vout(tmp_path, 1.5)) / 1.5 * 1e3
    assert pair > 0.05, "the two operating points are equal: the pair measures nothing"
    assert line == pytest.approx(pair, rel=0.3)


# PSRR.PSRR_1MHZ AND RIPPLE.RIPPLE

def swing(tmp_path, vdd, frequency, amplitude, cycles, settle_cycles):
    """Peak-to-peak VOUT at the sine's frequency over the last `cycles` periods of a sine on VRAW,
    from the settled block. VOUT drifts in the transient (2.4 mV over the 54 ns of the 920 MHz run
    at tt, more than the ripple), which a max-min would count, so VOUT is fitted with a line and
    the sine's two phases by least squares and the sine's part is kept."""
    period = 1 / frequency
    stop = (settle_cycles + cycles) * period
    step = period / 50
    analysis = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", "wrdata swing.txt v(vout)"]
    source = f"vraw vraw 0 dc {{vdd}} sin({{vdd}} {amplitude} {frequency:g})"
    text, workdir = settled_deck(tmp_path, vdd, "50u", "10p", analysis, source)
    benchsim.ngspice(text, workdir, f"swing_{frequency:g}", recovered=True)
    data = np.loadtxt(workdir / "swing.txt")
    time, vout = data[:, 0], data[:, 1]
    keep = time >= settle_cycles * period
    if keep.sum() < 10 * cycles:
        raise AssertionError(f"only {keep.sum()} points in the fitted window")
    phase = 2 * math.pi * frequency * time[keep]
    basis = np.column_stack([np.ones(keep.sum()), time[keep], np.sin(phase), np.cos(phase)])
    fit = np.linalg.lstsq(basis, vout[keep], rcond=None)[0]
    return 2 * math.hypot(fit[2], fit[3])


def test_psrr_against_a_transient_sine(tmp_path):
    """The psrr bench takes |VOUT/VRAW| at 1 MHz from a small-signal run about the operating
    point. A transient of the same settled block with 10 mV of 1 MHz on VRAW gives the same gain
    from VOUT's swing after 20 periods. Within 2 dB: a factor of 2 is 6 dB."""
    assert NETLIST.exists(), "run make netlists first"
    psrr = run_bench(tmp_path / "psrr", "psrr", vdd=1.5, iload="50u", cload="10p")["psrr_1mhz"]
    gain = swing(tmp_path, 1.5, 1e6, 10e-3, 10, 20) / 20e-3
    assert gain > 0, "VOUT did not move"
    assert -20 * math.log10(gain) == pytest.approx(psrr, abs=2.0)


def test_ripple_against_a_transient_sine(tmp_path):
    """The ripple bench scales the small-signal gain at 920 MHz to 100 mV peak to peak. A
    transient with that sine on VRAW gives VOUT's swing directly. At 920 MHz the loop plays no
    part and VOUT sees the capacitive divider of its couplings to VRAW into C_D and the load.
    Within 25 %: a factor of 2 would fail."""
    assert NETLIST.exists(), "run make netlists first"
    ripple = run_bench(tmp_path / "ripple", "ripple", vdd=1.5, iload="50u", cload="10p")["ripple"]
    measured = swing(tmp_path, 1.5, 920e6, 50e-3, 10, 40) * 1e3
    assert measured > 0, "VOUT did not move"
    assert measured == pytest.approx(ripple, rel=0.25)


# LOAD.DV

PASS_SWEEP = """* the pass device with its source resistor: drain current against gate voltage
.temp 27
xpass vout g spass vraw sg13_hv_pmos w=10u l=0.45u ng=2 m=1
xrps vraw spass 0 rppd w=2e-6 l=7.4u m=1 b=0
vraw vraw 0 1.5
vout vout 0 1.2
vg g 0 1.5
.control
dc vg 1.5 0.2 -0.001
let id = i(vout)
wrdata iv.txt id
.endc
.end
"""

COX = 4.15e-15            # F/um2, hv nmos gate: architecture, section "Output capacitor"
CMIM = (1.5e-15, 40e-18)  # F/um2 and F/um of cap_cmim: akis.tech


def pass_curve(tmp_path):
    """Drain current against gate voltage of the pass device with RPS, at tt, 27 C."""
    benchsim.ngspice(header_text(cload="10p") + PASS_SWEEP, tmp_path, "sweep")
    data = np.loadtxt(tmp_path / "iv.txt")
    order = np.argsort(data[:, 0])
    return data[order, 0], data[order, 1]


def hand_droop(gate, current, cload):
    """The current buffer's local loop by hand: G moves A = 2 Cc / C_G times VOUT's change, the
    pass device gives its swept current at that gate, and C_D plus the load capacitance takes the
    difference to the load's 1 us edge from 0 to 50 uA. C_G by hand: the pass gate's area at the
    kit's oxide capacitance, 0.3 fF/um of overlap on the four gate edges of MCN and MCP and on the
    pass device's, and 15 fF of drains; Cc and C_D from the drawn areas."""
    cc = CMIM[0] * 18.2 ** 2 + CMIM[1] * 4 * 18.2
    cg = COX * 10 * 0.45 + 0.3e-15 * (2 * 10 + 10 + 15) + 15e-15
    cd = 6 * (CMIM[0] * 70 ** 2 + CMIM[1] * 280) + 6 * COX * 450 * 10
    gain = 2 * cc / cg
    divider = 0.2e-6
    order = np.argsort(current)
    start = np.interp(divider, current[order], gate[order])
    dt = 1e-9
    time = np.arange(0, 20e-6, dt)
    load = np.interp(time, [0, 1e-6, 20e-6], [0, 50e-6, 50e-6])
    v, lowest = 0.0, 0.0
    for i_load in load:
        g = start + gain * v
        v += (np.interp(g, gate, current) - divider - i_load) / (cd + cload) * dt
        lowest = min(lowest, v)
    return -lowest


def test_load_step_against_the_buffer_gain_by_hand(tmp_path):
    """The load bench's largest departure at tt, 1.5 V, 10 pF against the droop of the hand model
    of the buffer's local loop (hand_droop). The model takes the common-gate devices as ideal
    current buffers; in the block part of each coupling capacitor's current goes into the output
    conductance of the sink MNS and the source MPS instead, so the bench is expected above the
    model: between 0.75 and 1.6 times it, which a factor of 2 either way leaves."""
    assert NETLIST.exists(), "run make netlists first"
    gate, drain = pass_curve(tmp_path / "sweep")
    current = np.abs(drain)
    droop = hand_droop(gate, current, 10e-12)
    dv = run_bench(tmp_path / "load", "load", vdd=1.5, cload="10p")["dv"] * 1e-3
    assert 5e-3 < droop < 0.2
    assert 0.75 <= dv / droop <= 1.6, f"bench {dv * 1e3:.1f} mV against {droop * 1e3:.1f} mV by hand"


# STARTUP.SETTLE, STARTUP.VPEAK AND STARTUP.VREF_REFOK

START_POINT = {"vdd": 3.3, "iload": "0", "cload": "50p"}
CMIM_AREA = 1.5e-15          # F/um2 of cap_cmim, without its edge term


@pytest.fixture(scope="module")
def start_up(tmp_path_factory):
    """The startup bench's figures at tt, 3.3 V, no load, 50 pF (both maximum steps), and a
    second run of its deck at the 0.1 us step that writes REFIN and REFOK as well."""
    assert NETLIST.exists(), "run make netlists first"
    folder = tmp_path_factory.mktemp("startup")
    figures = run_bench(folder / "bench", "startup", **START_POINT)
    head = header_text(START_POINT["vdd"], START_POINT["iload"], START_POINT["cload"])
    time, vectors = bench.wave(head, NETLIST.read_text(), [], folder / "phases", "phases",
                               ["vraw vraw 0 pwl 0 0 1u {vdd}", bench.LOGIC_LOAD], bench.START_END,
                               ["v(vout)", "v(refok)", "v(vref)", "v(xdut.refin)", "v(vraw)", "v(pgood)"], step="0.1u")
    return figures, time, dict(zip(["vout", "refok", "vref", "refin", "vraw", "pgood"], vectors))


def last_outside(time, value, final, band):
    outside = np.abs(value / final - 1) > band
    assert not outside[-1], "the signal ends outside its band"
    return float(time[np.nonzero(outside)[0][-1] + 1]) if outside.any() else 0.0


def first_rise(time, flag, supply):
    """First time the flag is above half its supply and above 0.5 V, between samples."""
    high = (flag > 0.5 * supply) & (flag > 0.5)
    assert high.any(), "the flag never rises"
    index = int(np.argmax(high))
    assert index > 0
    return index


def soft_start_by_hand(vref):
    """The follower's tail MFT, a copy of the core current I1 + I2 on PG by W/L against MP1,
    slews CSS up to VREF; REFIN then settles through RSS into CSS to 2 %."""
    found = budget.devices()
    result = sizing.size(sizing.load())
    tail = (result.i1 + result.i2) * budget.aspect(found, "tag_regulator.MFT") / budget.aspect(found, "reference.MP1")
    css = CMIM_AREA * 18 * 18
    rss = budget.resistance(found, "tag_regulator.RSS")
    return vref * css / tail + math.log(50) * rss * css


def test_startup_settle_against_its_phases(start_up):
    """settle against the phases of the sequence read from the second run: REFOK's rise (the
    delay that waits for the reference), REFIN within 2 % of VREF (the soft start's ramp) and VOUT
    within 2 % (the loop). The bench's settle at the 0.1 us step must be
    the last of them within 1 us, each phase must follow the one before, and the ramp must be
    within a factor of 1.6 of the hand figure, which a swapped edge or a factor of 2 leaves."""
    figures, time, v = start_up
    window = (time >= bench.FINAL[0] * 1e-6) & (time <= bench.FINAL[1] * 1e-6)
    vref_final = float(v["vref"][window].mean())
    vout_final = float(v["vout"][window].mean())
    refok = time[first_rise(time, v["refok"], v["vraw"])]
    refin = last_outside(time, v["refin"], vref_final, 0.02)
    settled = last_outside(time, v["vout"], vout_final, 0.02)
    assert refok < refin <= settled
    assert figures["settle"][1] == pytest.approx(settled * 1e6, abs=1.0)
    ramp, hand = refin - refok, soft_start_by_hand(vref_final)
    assert 1 / 1.6 < ramp / hand < 1.6, f"REFIN's ramp {ramp * 1e6:.1f} us against {hand * 1e6:.1f} us by hand"


def test_startup_peak_and_vref_at_refok_against_a_second_reader(start_up):
    """vpeak and vref_refok against VOUT's maximum and VREF at REFOK's first rise, read here from
    the second run. The switches that REFOK throws kick VREF by some 3 mV within 3 ns of the edge
    (tt, 3.3 V, run of this test), so VREF is read, as the bench reads it, at the first sample with
    REFOK high, not between samples; the sample before the edge is some 0.5 % nearer the final
    value. The two runs share their deck but for the vectors written: within 1 mV and within 0.01
    percentage points or 2 %, which catches a factor of 2 and VREF read before the edge."""
    figures, time, v = start_up
    window = (time >= bench.FINAL[0] * 1e-6) & (time <= bench.FINAL[1] * 1e-6)
    vref_final = float(v["vref"][window].mean())
    assert figures["vpeak"][1] == pytest.approx(float(v["vout"].max()), abs=1e-3)
    index = first_rise(time, v["refok"], v["vraw"])
    mine = abs(v["vref"][index] / vref_final - 1) * 100
    assert figures["vref_refok"][1] == pytest.approx(mine, rel=0.02, abs=0.01)


# VOUT WHILE PGOOD IS HIGH: STARTUP AND BROWNOUT

def pgood_extremes(time, vout, pgood, start=0.0):
    """Lowest and highest VOUT over the stretches where PGOOD is high, read stretch by stretch from
    PGOOD's own edges: high is above half of VOUT, its supply, and above 0.5 V."""
    level = np.where((pgood > 0.5 * vout) & (pgood > 0.5), 1, 0)
    level[time < start] = 0
    edges = np.diff(np.concatenate([[0], level, [0]]))
    rises, falls = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
    assert len(rises) > 0, "PGOOD never rises"
    stretches = [vout[a:b] for a, b in zip(rises, falls)]
    return min(float(s.min()) for s in stretches), max(float(s.max()) for s in stretches)


def test_startup_pgood_figures_against_a_second_reader(start_up):
    """vout_pgood and vout_pgood_high of the startup bench (0.1 us step) against VOUT's extremes
    over PGOOD's high stretches in the second run. Before PGOOD rises VOUT starts at 0 V, so a
    figure read while PGOOD is low, or at the wrong edge, is off by far more than 1 mV."""
    figures, time, v = start_up
    low, high = pgood_extremes(time, v["vout"], v["pgood"])
    assert figures["vout_pgood"][1] == pytest.approx(low, abs=1e-3)
    assert figures["vout_pgood_high"][1] == pytest.approx(high, abs=1e-3)


BROWNOUT_POINT = {"vdd": 2.0, "iload": "50u", "cload": "10p"}


def columns(path, count):
    """Time and count vectors of a wrdata file, read with numpy alone (the benches use
    akis.waveform): every vector is a (time, value) pair of columns."""
    data = np.loadtxt(path)
    assert data.ndim == 2 and data.shape[1] == 2 * count, f"{path.name} holds {data.shape} columns"
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def source_points(deck, name):
    """The (time in us, volts) pairs of the pwl source name in a deck."""
    line = next(line for line in deck.read_text().splitlines() if line.split()[:1] == [name])
    words = line.split()[line.split().index("pwl") + 1:]
    times = [float(w[:-1]) if w.endswith("u") else float(w) * 1e6 for w in words[0::2]]
    return list(zip(times, map(float, words[1::2])))


def test_brownout_figures_against_a_second_reader(tmp_path):
    """The brownout bench at tt, 50 uA, 10 pF against its own two waveform files, read here from
    the dip's start: within 1 mV. The dip takes VOUT some 0.1 V below its settled value, so a
    figure read while PGOOD is low, or before the dip, is off by far more; each deck's VRAW is
    checked to dip to 1.3 V, once without a dwell and once for 50 us, in the bench's order."""
    assert NETLIST.exists(), "run make netlists first"
    figures = run_bench(tmp_path, "brownout", **BROWNOUT_POINT)
    start = bench.BROWNOUT[0]
    for index, (stem, dwell) in enumerate((("brownout_nodwell", 0), ("brownout", 50))):
        points = source_points(tmp_path / f"{stem}.sp", "vraw")
        low = [t for t, v in points if v == 1.3]
        assert low[0] == start + 1 and low[-1] - low[0] == dwell, points
        time, (vout, pgood) = columns(tmp_path / f"{stem}.txt", 2)
        low_v, high_v = pgood_extremes(time, vout, pgood, start=start * 1e-6)
        assert figures["vout_pgood"][index] == pytest.approx(low_v, abs=1e-3)
        assert figures["vout_pgood_high"][index] == pytest.approx(high_v, abs=1e-3)
        assert figures["vpeak"][index] == pytest.approx(float(vout[time >= start * 1e-6].max()), abs=1e-3)


# THE LINE STEP

LINESTEP_POINT = {"vdd": 1.5, "iload": "50u", "cload": "10p"}


def test_linestep_figures_against_a_second_reader(tmp_path):
    """The linestep bench at tt, 50 uA, 10 pF against its own waveform file, read here: vpeak and
    vlow within 1 mV, vref_shift against the plain mean of VREF's samples before the rise (the
    bench takes the time average) within 0.05 points of percent, and pgood_falls against PGOOD's
    high stretches counted from their edges. The deck's VRAW is checked to step from 1.5 V to 3.0 V
    and back in 1 us edges."""
    assert NETLIST.exists(), "run make netlists first"
    figures = run_bench(tmp_path, "linestep", **LINESTEP_POINT)
    points = source_points(tmp_path / "linestep.sp", "vraw")
    levels = [v for _, v in points]
    assert levels == [1.5, 1.5, 3.0, 3.0, 1.5], points
    assert points[2][0] - points[1][0] == 1 and points[4][0] - points[3][0] == 1, points
    rise = points[1][0] * 1e-6
    time, (vout, vref, pgood) = columns(tmp_path / "linestep.txt", 3)
    after = time >= rise
    assert figures["vpeak"] == pytest.approx(float(vout[after].max()), abs=1e-3)
    assert figures["vlow"] == pytest.approx(float(vout[after].min()), abs=1e-3)
    before = float(vref[time <= rise].mean())
    assert figures["vref_shift"] == pytest.approx(float(np.abs(vref[after] - before).max()) / before * 100, abs=0.05)
    level = ((pgood > 0.5 * vout) & (pgood > 0.5)).astype(int)[after]
    assert figures["pgood_falls"] == int(np.sum(np.diff(level) == -1))


# THE DIP'S RETURN

def test_dipreturn_figures_against_a_second_reader(tmp_path):
    """The dipreturn bench at tt, 3.0 V, 50 uA, 10 pF on the netlist without MKL and MKS, the two
    pull-downs that set the hold latch again, against its own waveform file, read here: vpeak within
    1 mV and vref against the plain mean of VREF's samples over the last 20 us within 1 mV. Without
    them VOUT follows VRAW after the return (2.92 V in the issue's runs of this case on the circuit
    before them), so vpeak must be far over the 1.32 V of row dip_peak. The deck's VRAW is checked
    to leave 3.0 V at the dip's start, reach 0.7 V in 1 us and come back after 10 us in 1 us."""
    assert NETLIST.exists(), "run make netlists first"
    lines = NETLIST.read_text().splitlines()
    kept = [line for line in lines if line.split()[:1] not in (["XMKL"], ["XMKS"])]
    assert len(lines) - len(kept) == 2
    figures = run_bench(tmp_path, "dipreturn", vdd=3.0, iload="50u", cload="10p", netlist="\n".join(kept) + "\n")
    deck = (tmp_path / "dipreturn.sp").read_text()
    line = next(line for line in deck.splitlines() if line.split()[:1] == ["vraw"])
    points = line.split()[line.split().index("pwl") + 1:]
    start = bench.DIP[0]
    assert points == ["0", "{vdd}", f"{start}u", "{vdd}", f"{start + 1}u", "0.7", f"{start + 11}u", "0.7",
                      f"{start + 12}u", "{vdd}"], line
    time, (vout, _, vref) = columns(tmp_path / "dipreturn.txt", 3)
    assert figures["vpeak"] == pytest.approx(float(vout[time >= start * 1e-6].max()), abs=1e-3)
    assert figures["vpeak"] > 2.5
    last = time >= (bench.DIP_END - 20) * 1e-6
    assert figures["vref"] == pytest.approx(float(vref[last].mean()), abs=1e-3)


STEP_PATH = ("XCQ ", "XMSC ", "XMQF ", "XMQD ", "XMQM ", "XMQP ", "XMQS ")


def without_step_path(text):
    """The netlist without the supply-step path of tag_buffer (the injector and MSC), and with a
    0 V source VPM in the pass device's drain so that its current can be read."""
    lines = [line for line in text.splitlines() if not line.startswith(STEP_PATH)]
    assert len(text.splitlines()) - len(lines) == len(STEP_PATH), "the injector is not drawn as expected"
    out = []
    for line in lines:
        if line.startswith("XMPASS VOUT "):
            line = line.replace("XMPASS VOUT ", "XMPASS VPASS ", 1) + "\nVPM VPASS VOUT 0"
        out.append(line)
    return "\n".join(out) + "\n"


def output_capacitance(cload):
    """C_D by hand (six cap_cmim of 70 x 70 um and six hv nmos gates of 450 x 10 um) and the load."""
    return 6 * (CMIM[0] * 70 ** 2 + CMIM[1] * 280) + 6 * COX * 450 * 10 + cload


@pytest.fixture(scope="module")
def bare_step(tmp_path_factory):
    """The linestep event at tt, 50 uA, 10 pF on the netlist without the injector, with VOUT and the
    pass device's drain current."""
    workdir = tmp_path_factory.mktemp("bare")
    assert NETLIST.exists(), "run make netlists first"
    cells = without_step_path(NETLIST.read_text())
    head = header_text(**LINESTEP_POINT)
    initial = bench.settled_start(head, cells, [], workdir, bench.LOGIC_LOAD, level=bench.LINE_START)
    rise = bench.LINESTEP_LEAD
    fall = rise + 1 + bench.LINESTEP_HOLD
    source = (f"vraw vraw 0 pwl 0 1.5 {rise}u 1.5 {rise + 1}u 3.0 {fall}u 3.0 {fall + 1}u 1.5")
    time, (vout, current) = bench.wave(head, cells, [], workdir, "bare", [source, bench.LOGIC_LOAD],
                                       fall + 60, ["v(vout)", "i(v.xdut.vpm)"], initial=initial)
    settled = float(current[time < rise * 1e-6].mean())
    assert abs(abs(settled) - 50.2e-6) < 10e-6, f"the pass device carries {settled * 1e6:.1f} uA before the step"
    return time, vout, current * np.sign(settled), rise * 1e-6, fall * 1e-6


def charge_swing(time, vout, current, start, end, extreme):
    """VOUT's swing from its value at start to its extreme (max or min) before end, against the
    charge that the pass device gives beyond (or short of) the logic load over the same time, over
    C_D and the load capacitance."""
    window = (time >= start) & (time <= end)
    index = np.nonzero(window)[0][extreme(vout[window]) == vout[window]][0]
    before = float(np.interp(start, time, vout))
    load = 50e-6 * np.clip(vout, 0, 1)
    span = slice(np.searchsorted(time, start), index + 1)
    charge = float(np.trapezoid(current[span] - load[span], time[span]))
    return vout[index] - before, charge / output_capacitance(10e-12)


def test_linestep_peak_against_the_pass_charge_by_hand(bare_step):
    """Without the injector a rise of VRAW leaves G behind and the pass device overdrives VOUT. The
    rise of VOUT to its peak against the charge the pass device gave beyond the load until then,
    over C_D and the load by hand: within 0.67 to 1.5 times, which a factor of 2 leaves. The
    hand C_D holds the gate capacitance at its inversion value, which C_D only nears above some
    1 V, so the hand swing is expected a little under the measured."""
    time, vout, current, rise, fall = bare_step
    swing, hand = charge_swing(time, vout, current, rise, fall, np.max)
    assert swing > 0.1, f"VOUT rises only {swing * 1e3:.0f} mV without the injector"
    assert 0.67 <= hand / swing <= 1.5, f"{swing * 1e3:.0f} mV measured against {hand * 1e3:.0f} mV by hand"


def test_linestep_low_against_the_load_charge_by_hand(bare_step):
    """Without the injector a fall of VRAW turns the pass device off, and the load takes its charge
    from C_D and the load capacitance. The fall of VOUT to its lowest against the charge the load
    took beyond what the pass device gave until then, by hand as above: within 0.67 to 1.5 times."""
    time, vout, current, rise, fall = bare_step
    swing, hand = charge_swing(time, vout, current, fall, time[-1], np.min)
    assert swing < -0.1, f"VOUT falls only {-swing * 1e3:.0f} mV without the injector"
    assert 0.67 <= hand / swing <= 1.5, f"{swing * 1e3:.0f} mV measured against {hand * 1e3:.0f} mV by hand"
