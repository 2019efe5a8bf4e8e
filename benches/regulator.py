"""Benches of the tag regulator, run by signoff as commands.

    python3 benches/regulator.py dc      vout (V) and iq (uA, all current from VRAW)
    python3 benches/regulator.py line    line_reg (mV/V): |VOUT(3.0 V) - VOUT(1.5 V)| / 1.5 V
    python3 benches/regulator.py loop    pm (deg): phase margin of the loop gain
    python3 benches/regulator.py loop --both   also pm_current, of the single current injection,
                                               and crossover_hz (not printed for signoff)
    python3 benches/regulator.py startup   settle (us), vpeak, vout_pgood, vout_pgood_high (V),
                                           vref_refok (%), after a 1 us VRAW ramp, once for each
                                           maximum time step
    python3 benches/regulator.py ref       vref (V), settle_us (us) after a 1 us VRAW ramp, once for
                                           each maximum time step, and iref (uA) of the reference
                                           alone on its own supply
    python3 benches/regulator.py tc        vref_cold, vref_room, vref_hot (V), vref_tc (ppm/C) and
                                           vref_drift_mv: VREF of the settled block at -30, -10,
                                           10, 27, 40 and 50 C
    python3 benches/regulator.py lowrail   vref_shift (%): VREF at VRAW = 1.35 V against 2.0 V
    python3 benches/regulator.py slowramp  vref (V) 1 ms after a 1 ms VRAW ramp
    python3 benches/regulator.py brownout  vout_pgood, vout_pgood_high, vpeak (V), VRAW 2.0 to 1.3 V and
                                           back, once without and once with a dwell at 1.3 V
    python3 benches/regulator.py linestep  vpeak, vlow (V), vref_shift (%), pgood_falls: VRAW 1.5 to
                                           3.0 V and back in 1 us edges from the settled block
    python3 benches/regulator.py dipreturn vpeak (V) after VRAW comes back from a dip to 0.7 V, and
                                           vref (V) at the end of the run, from the settled block
    python3 benches/regulator.py load      dv (mV), for 0 to 50 uA and back in 1 us edges
    python3 benches/regulator.py psrr      psrr_1mhz (dB), small-signal, about the operating point
    python3 benches/regulator.py ripple    ripple (mV) for 100 mV at 920 MHz, the same way

signoff sets SIGNOFF_HEADER (models, temperature, seed, parameters vdd, iload, cload),
SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR. The reference has a state without current, which a
plain operating point can find, and an operating point started from node sets failed at some
corners. So the benches that need the settled block (dc, line, loop, psrr, ripple, load, brownout,
linestep, tc) reach it by a warm start (section WARM START): an operating point with the start-up's and
power-good's logic held at the levels it has in regulation, then a transient of WARM_END us in
which nothing is held; VOUT and the VRAW current are averaged over 20 us windows at its end. A
window pair 40 us apart that differs by more than 0.5 mV, a VOUT more than 0.15 V from 1.2 V or a
held node that has left its level voids the warm start, and the bench then runs the start-up
itself: VRAW ramps in 1 us, the load steps to {iload} after 150 us, and the windows are at 580 to
600 us. The line bench reads VOUT at 1.5 V, then 500 us after a 300 us ramp to 3.0 V. The loop
bench needs an operating point for its AC runs: it starts it from the node voltages at the end of
the settled run (.nodeset), breaks the loop at the pass device's drain (where the divider's and
the current buffer's paths both end) and refuses an operating point whose VOUT is not within 0.15 V
of 1.2 V. The line, load, brownout and linestep benches start their event's run from the node
voltages at the end of the settled run (.ic), so that only the event and the 60 us before it run
at the event's step.

The load capacitance has no bearing on the dc and line figures; where a row does not give
cload, those two benches run with 10 pF.

The reference has a state without current, and whether a start-up reaches it can depend on the
simulator's time step, so the startup and ref benches run twice, with a maximum time step of
0.5 us and of 0.1 us, and print each figure once for each run: signoff judges every value. A run
whose VREF ends under 0.3 V has not started, and it voids the bench.

The reference's own rows (tc, lowrail, slowramp) were plain decks; they power the whole block,
whose release aborts many runs with a time step too small, so they run here, where an aborted run
is run again under the other settings (RETRIES). Each keeps its 10 pF on VOUT and no load; lowrail
and slowramp keep their deck's stimulus and time steps, and tc reads the settled block's VREF
from the warm start. The stretch row reference_restart reads VREF at the end of the dipreturn
bench's run.
"""

import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akis import benchsim, loopgain, waveform  # noqa: E402

DUT = "xdut vraw vout pgood vref refok 0 tag_regulator"
LOOP_DUT = "xdut vraw vout pgood vref refok 0 vd tag_regulator_loop"
PASS = "XMPASS"
SETTLE = """
{source}
{load}
cload vout 0 {{cload}}
{probe}
{gear}
.control
tran 1u {stop}u {start}u 1u
set filetype=ascii
write settle.raw
.endc
.end
"""
LINE_START = 1.5
LINE_END = 3.0
VOUT_TARGET = 1.2
VOUT_WINDOW = 0.15
SETTLED = 0.5e-3      # V between two windows 40 us apart
# us: every bench that needs the settled block starts its figures here. The current buffer's trim
# (tag_buffer) integrates from RUN (some 100 to 165 us after the ramp); in 8 runs of the dc bench's
# deck that were the slowest before the keeper of DL (outside CI, at this change), VOUT was within
# 0.1 mV of its value at 1.5 ms by 498 us at worst and within 0.5 mV by 424 us; see Tag regulator
# sizing, section Transient rows
DC_END = 600
LOAD_LINE = "iload vout 0 pwl 0 0 150u 0 160u {iload}"
RAMP = "vraw vraw 0 pwl 0 0 1u {vdd}"
# the trapezoidal default aborted some runs with a time step too small at the reference's node A
# (review of the regulator schematic, case W10); gear integration runs them. With 1.5 ms runs, gear
# alone still aborted four of 252 (three mismatch samples of the dc bench at node A, one settle of
# the loop bench at PG); a shunt of 1e13 ohm on every node, 0.1 pA at 1 V and far under the block's
# smallest branch of 0.5 nA, ran the first of them to the figure of a run with reltol=5e-4. With the
# start-up's holds, runs aborted at node A again, at the same instant in either method and with
# either matrix solver (one at 0.128 us into the ramp), until every node also had 1 fF to ground,
# well under the wiring of any drawn node
GEAR = ".option method=gear rshunt=1e13 cshunt=1e-15"
# With the start-up sequence, runs abort far more often, nearly always between 80 and 160 us, where
# REFOK releases the holds and RUN starts the trim: in 127 runs of the dc bench's deck (1 us step,
# stopped at 200 us; runs outside CI on netlists of this change) 62 to 67 aborted under GEAR, 67
# with itl4=100, 73 with KLU, and 3 with 100 fF on every node. 100 fF on the nodes of tag_buffer
# alone left 13 aborts, on the logic nodes alone 53. The events are the
# switches that the release throws, each of them joining or parting nodes of a few fF, within one
# step of up to 1 us. So a run that aborts is run again with each setting below in turn, and the
# bench fails only if every one aborts. The settings ran different points to the end: of the 40
# start-up points at a 0.5 us step, GEAR ran 27, the first two retries 32 and 34 and the fourth 29,
# and no point aborted under all four. 10 fF is about the wiring of a short drawn node; abstol
# 1e-11 A is 2 % of the smallest branch. The last, 100 fF on every node, is more than any drawn
# node but the largest carries: it adds 100 fF to the pass gate's 45 fF, which lowers the current
# buffer's gain, so a load step measured under it reads high; 10 fF read 38.36 mV against 34.21 mV at
# sf_hot, 1.5 V, 50 pF. The load and brownout benches therefore run their event from the settled
# state (.ic), past the release's edges. The log names the setting that ran.
# The runs whose only product is a DC state (the dc and line benches' transients, and the settling
# runs before the loop's and the supply gain's operating points and the load step and brownout)
# start with 30 fF on every node: a shunt capacitance has no part in a DC state, and a window pair
# 40 us apart that differs by more than 0.5 mV still voids a run. In 127 runs of the dc bench's deck
# to 200 us (outside CI, netlist of this change) 79 aborted under GEAR, 42 with 10 fF and 21 with
# 30 fF; in the 8 slowest runs to 1.5 ms, 30 fF moved VOUT at 1.5 ms by at most 0.01 mV and its
# settling within 0.5 mV from 424 us to 446 us at worst. 100 fF aborted least (3 of 127 before the
# keeper of DL) but left VOUT 37 mV under its value at 1.5 ms over 540 to 560 us (tt, 3.3 V,
# mismatch sample 12, on the netlist with the keeper of TD that was taken out again)
SETTLING = ".option method=gear rshunt=1e13 cshunt=3e-14"
RETRIES = (".option method=gear rshunt=1e13 cshunt=1e-14",
           ".option method=gear rshunt=1e13 cshunt=1e-14 abstol=1e-11 vntol=1e-5",
           ".option method=trap rshunt=1e13 cshunt=1e-15",
           ".option method=gear rshunt=1e13 cshunt=1e-14 reltol=1e-4",
           ".option method=trap rshunt=1e13 cshunt=1e-14",
           ".option method=gear rshunt=1e13 cshunt=1e-13")


# WARM START
# The start-up's release aborts many runs with a time step too small, and each abort costs nearly a
# whole run (doc/ci_budget.md); a run through the start-up also spends most of its time steps on it.
# The benches that need only the settled block therefore start from an operating point in which
# the nodes below are held at the level they have in regulation (.ic: held while ngspice solves the
# operating point, free from t = 0). These are the nodes within 2 mV of VRAW or of VSS at the end of
# the dc bench's 600 us start-up run at tt, 27 C, 1.5 and 3.3 V, no load and 50 uA (runs outside CI
# on the netlist of commit 963364c), less their devices' and capacitors' inner nodes: the start-up
# latch and its holds, power-good's logic and timers, the trim's hold and the bias switches. The
# reference's node A gets a node set near its value in regulation, so that the operating point is
# the state with current. A warm start counts only if every held node ends within HELD_BAND of its
# level (VRAW or VSS), VOUT ends within VOUT_WINDOW of 1.2 V and is settled within SETTLED; if not,
# or if it does not run, the bench runs the start-up as before.
HELD_HIGH = ("refok", "xdut.bstb", "xdut.enb", "xdut.ft", "xdut.holdb", "xdut.run", "xdut.td", "xdut.trn",
             "xdut.xamp.sb", "xdut.xbuf.nbb", "xdut.xbuf.pbd", "xdut.xbuf.tpp", "xdut.xbuf.tq2", "xdut.xbuf.ypb",
             "xdut.xbuf.ype", "xdut.xpg.bt", "xdut.xpg.dk", "xdut.xpg.dl", "xdut.xpg.gd", "xdut.xpg.hok",
             "xdut.xpg.hx", "xdut.xpg.ok", "xdut.xpg.okh", "xdut.xpg.okhx", "xdut.xpg.okx", "xdut.xpg.pgen",
             "xdut.xpg.rb", "xdut.xpg.seen", "xdut.xpg.wb", "xdut.xpg.xh")
HELD_LOW = ("xdut.fs", "xdut.hold", "xdut.tdb", "xdut.trnb", "xdut.xbuf.nbd", "xdut.xbuf.pbs", "xdut.xbuf.tq1",
            "xdut.xbuf.trd", "xdut.xbuf.xnb", "xdut.xbuf.xpb", "xdut.xbuf.xpc", "xdut.xpg.gdb", "xdut.xpg.okb",
            "xdut.xpg.okhb", "xdut.xpg.pn", "xdut.xpg.rn", "xdut.xpg.runb", "xdut.xpg.snb", "xdut.xpg.w",
            "xdut.xpg.x1", "xdut.xpg.x10", "xdut.xpg.x12", "xdut.xpg.x2", "xdut.xpg.x4", "xdut.xpg.x8",
            "xdut.xpg.x9")
REF_GUESS = ".nodeset v(xdut.a)=0.54"   # V at node A in regulation (0.539 V at tt)
WARM_END = 100        # us of the warm start's transient; in runs of the dc bench's deck at 8 points
                      # (no load and 50 uA, every corner, two mismatch samples; outside CI) VOUT was
                      # within 0.06 mV of the start-up run's figure from 40 us on
HELD_BAND = 0.1       # V
LINE_LEAD = 60        # us of the line bench's run at 1.5 V before its ramp, from the settled block


def held(level):
    """The warm start's .ic lines for VRAW at level, and the reference's node set."""
    return ([f".ic v({name})={level}" for name in HELD_HIGH] + [f".ic v({name})=0" for name in HELD_LOW]
            + [REF_GUESS])


class BenchError(RuntimeError):
    pass


class WarmMiss(RuntimeError):
    """A warm start that ran but may not count, or did not run."""


# the parameters that each bench takes from the header; vdd comes with every corner
NEEDS = {"tc": [], "lowrail": [], "slowramp": [], "ref": ["cload"], "dc": ["iload", "cload"], "line": ["iload", "cload"], "loop": ["iload", "cload"], "startup": ["iload", "cload"],
         "brownout": ["iload", "cload"], "linestep": ["iload", "cload"], "dipreturn": ["iload", "cload"], "load": ["cload"], "psrr": ["iload", "cload"],
         "ripple": ["iload", "cload"]}


def environment(mode):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    header_text = header.read_text()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", header_text, re.MULTILINE))
    extra = []
    for name in ["vdd"] + NEEDS[mode]:
        if name in params:
            continue
        if name == "cload" and mode in ("dc", "line", "ref"):
            extra.append(".param cload=10p")
        else:
            raise BenchError(f"the header gives no {name}, which the {mode} bench needs")
    return header_text, netlist.read_text(), extra, pathlib.Path(os.environ["SIGNOFF_DIR"])


def simulate(text, workdir, stem, recovered=False, first=GEAR):
    """ngspice on one deck. A run that aborts with a time step too small is run again with each
    of RETRIES in place of GEAR, and fails the bench only if every setting aborts. first is the
    setting of the first run (SETTLING for runs whose only product is a DC state)."""
    settings = list(dict.fromkeys([first, GEAR, *RETRIES])) if GEAR in text else [GEAR]
    for setting in settings:
        try:
            output = benchsim.ngspice(text.replace(GEAR, setting), workdir, stem, recovered=recovered)
        except benchsim.SimError:
            log = pathlib.Path(workdir) / f"{stem}.log"
            if setting == settings[-1] or not log.is_file() or "Timestep too small" not in log.read_text():
                raise
            print(f"regulator: {stem} aborted with a time step too small under '{setting}'; run again",
                  file=sys.stderr)
            continue
        if setting != first:
            print(f"regulator: {stem} ran under '{setting}'", file=sys.stderr)
        return output


def broken_loop(netlist_text):
    """A copy of the netlist with tag_regulator_loop: the pass device's drain cut from VOUT.

    The regulating paths of the block start at VOUT (the divider into the OTA, the coupling
    capacitors of the current buffer) and end at the pass device's drain, so the cut there
    breaks them both. One path stays closed: the over-voltage sink MOV, driven from the OTA,
    has its drain on VOUT. It is off in regulation (OV near VSS), so its loop gain about the
    operating point is nil, and the transients are what see it. The one instance XMPASS in
    tag_regulator gets the net VD at its drain, and VD becomes a port; VOUT keeps the divider,
    C_D, the buffer, the sink and the load.
    """
    block, inside, cuts = [], False, 0
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "tag_regulator"]:
            inside = True
            line = " ".join([".subckt", "tag_regulator_loop"] + words[2:] + ["VD"])
        elif inside and words and words[0].upper() == PASS:
            cuts += 1
            if len(words) < 3 or words[1] != "VOUT":
                raise BenchError(f"the pass device does not have its drain on VOUT: {line}")
            line = " ".join([words[0], "VD"] + words[2:])
        if inside:
            block.append(line)
            if words and words[0].lower() == ".ends":
                inside = False
    if not block:
        raise BenchError("the netlist holds no .subckt tag_regulator")
    if cuts != 1:
        raise BenchError(f"tag_regulator holds {cuts} instances {PASS}, not one")
    return netlist_text + "\n" + "\n".join(block) + "\n"


def steady_load(load):
    """The load of a warm start: LOAD_LINE's final {iload} from t = 0, any other load as it is."""
    return "iload vout 0 {iload}" if load == LOAD_LINE else load


def warm(header, cells, extra, workdir, dut, elements, level, stem):
    """The warm start: the final node voltages and the windows' figures (vo0, ir0 and vr0, the
    averages of VOUT, VRAW's current and VREF over the last 20 us; vo1, ir1 over the 20 us 40 us
    earlier; vrtop and vrbottom, VREF's extremes over the last 50 us), or WarmMiss if the run may
    not count."""
    start = WARM_END - 61
    windows = {"vo0": ("avg v(vout)", WARM_END - 20, WARM_END), "ir0": ("avg i(vraw)", WARM_END - 20, WARM_END),
               "vo1": ("avg v(vout)", WARM_END - 60, WARM_END - 40), "ir1": ("avg i(vraw)", WARM_END - 60, WARM_END - 40),
               "vr0": ("avg v(vref)", WARM_END - 20, WARM_END), "vrtop": ("max v(vref)", WARM_END - 50, WARM_END),
               "vrbottom": ("min v(vref)", WARM_END - 50, WARM_END)}
    lines = [f"* tag regulator {stem}, warm start", header, *extra, cells, dut, f"vraw vraw 0 {level}", *elements,
             *held(level), GEAR, ".control", f"tran 1u {WARM_END}u {start}u 1u"]
    lines += [f"meas tran {name} {what} from={begin}u to={end}u" for name, (what, begin, end) in windows.items()]
    lines += [f"print {name}" for name in windows] + ["set filetype=binary", f"write {stem}.raw", ".endc", ".end"]
    try:
        output = simulate("\n".join(lines), workdir, stem, first=SETTLING)
    except benchsim.SimError as error:
        raise WarmMiss(str(error)) from None
    found = printed_values(output, list(windows))
    raw = workdir / f"{stem}.raw"
    if not raw.is_file():
        raise BenchError(f"the {stem} run wrote no {stem}.raw")
    values = loopgain.final_values_binary(raw.read_bytes())
    # the raw file holds 61 points of every vector (some 1 MB; writing it as text took 1.5 s of a
    # 5 s run); its last point's node voltages are kept as node sets, and the file goes
    (workdir / f"{stem}.nodes").write_text("\n".join(loopgain.nodesets(values)) + "\n")
    raw.unlink()
    judge_warm(values, found)
    return values, found


def judge_warm(values, found):
    """Raise WarmMiss unless every held node ends within HELD_BAND of its level (VRAW's final value
    or VSS), VOUT's last window is within VOUT_WINDOW of VOUT_TARGET and the two windows agree
    within SETTLED; BenchError if a held node or VRAW is not among the values at all."""
    vraw = values.get("v(vraw)")
    if vraw is None:
        raise BenchError("the warm start's values have no v(vraw)")
    for names, target in ((HELD_HIGH, vraw), (HELD_LOW, 0.0)):
        for name in names:
            if f"v({name})" not in values:
                raise BenchError(f"the held node {name} is not in the netlist")
            value = values[f"v({name})"]
            if abs(value - target) > HELD_BAND:
                raise WarmMiss(f"the held node {name} ends at {value:.3f} V, not {target:.3f} V")
    if abs(found["vo0"] - VOUT_TARGET) > VOUT_WINDOW:
        raise WarmMiss(f"VOUT ends at {found['vo0']:.3f} V")
    drift = abs(found["vo0"] - found["vo1"])
    if drift > SETTLED:
        raise WarmMiss(f"VOUT still moves by {drift * 1e3:.2f} mV")


def missed(stem, error):
    print(f"regulator: {stem}: the warm start does not count ({error}); the start-up runs", file=sys.stderr)


def settle(header, cells, extra, workdir, dut, probe="", load=LOAD_LINE, level="{vdd}", stop=DC_END):
    """The settled block (a warm start, or a transient of stop us through the start-up if the warm
    start does not count); returns the .nodeset lines of its last point."""
    try:
        values, _ = warm(header, cells, extra, workdir, dut, [steady_load(load), "cload vout 0 {cload}", probe],
                         level, "settle")
        return loopgain.nodesets(values)
    except WarmMiss as error:
        missed("settle", error)
    source = f"vraw vraw 0 pwl 0 0 1u {level}"
    text = "\n".join([f"* tag regulator settle for {workdir.name}", header, *extra, cells, dut,
                      SETTLE.format(probe=probe, gear=GEAR, load=load, source=source, stop=stop, start=stop - 1)])
    simulate(text, workdir, "settle", first=SETTLING)
    raw = workdir / "settle.raw"
    if not raw.is_file():
        raise BenchError("the settle run wrote no settle.raw")
    return loopgain.nodesets(loopgain.final_values(raw.read_text()))


def printed_values(output, names):
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)$", output, re.MULTILINE)
        if not match:
            raise BenchError(f"ngspice printed no {name}")
        found[name] = float(match.group(1))
    return found


def transient(header, cells, extra, workdir, stem, source, stop, windows, load=LOAD_LINE, initial=()):
    """One transient (from the .ic lines initial, if any); the average of v(vout) and -i(vraw) over
    each (start, end) window in us. Its only product is a DC state, so it starts under SETTLING."""
    lines = ["* tag regulator " + stem, header, *extra, cells, DUT, source,
             load, "cload vout 0 {cload}", *initial, GEAR,
             ".control", f"tran 1u {stop}u 0 1u"]
    names = []
    for index, (start, end) in enumerate(windows):
        lines += [f"meas tran vo{index} avg v(vout) from={start}u to={end}u",
                  f"meas tran ir{index} avg i(vraw) from={start}u to={end}u"]
        names += [f"vo{index}", f"ir{index}"]
    lines += [f"print {name}" for name in names] + [".endc", ".end"]
    return printed_values(simulate("\n".join(lines), workdir, stem, first=SETTLING), names)


def settled(found, late, early, what):
    """The two windows' VOUT must agree within SETTLED volts, or the figure is not a DC value."""
    drift = abs(found[f"vo{late}"] - found[f"vo{early}"])
    if drift > SETTLED:
        raise BenchError(f"VOUT still moves by {drift * 1e3:.2f} mV between two windows {what}")


def dc(header, cells, extra, workdir):
    """VOUT and the current from VRAW over the last 20 us of the warm start, or of a DC_END run
    after a 1 us VRAW ramp (load from 160 us)."""
    try:
        _, found = warm(header, cells, extra, workdir, DUT, ["iload vout 0 {iload}", "cload vout 0 {cload}"],
                        "{vdd}", "dc")
    except WarmMiss as error:
        missed("dc", error)
        found = transient(header, cells, extra, workdir, "dc", RAMP, DC_END,
                          [(DC_END - 20, DC_END), (DC_END - 60, DC_END - 40)])
        settled(found, 0, 1, "at the end of the run")
    return {"vout": found["vo0"], "iq": -found["ir0"] * 1e6}


def line(header, cells, extra, workdir):
    """VOUT settled at 1.5 V (the LINE_LEAD us before the ramp), then 500 us after a slow ramp
    (300 us) to 3.0 V, in a run from the settled block (.ic)."""
    initial = settled_start(header, cells, extra, workdir, LOAD_LINE, level=LINE_START)
    ramp, end = LINE_LEAD + 300, LINE_LEAD + 800
    source = f"vraw vraw 0 pwl 0 {LINE_START} {LINE_LEAD}u {LINE_START} {ramp}u {LINE_END}"
    windows = [(LINE_LEAD - 20, LINE_LEAD), (LINE_LEAD - 60, LINE_LEAD - 40), (end - 20, end), (end - 60, end - 40)]
    found = transient(header, cells, extra, workdir, "line", source, end, windows, load="iload vout 0 {iload}",
                      initial=initial)
    settled(found, 0, 1, "at 1.5 V")
    settled(found, 2, 3, "at 3.0 V")
    return {"line_reg": abs(found["vo2"] - found["vo0"]) / (LINE_END - LINE_START) * 1e3}


def loop(header, cells, extra, workdir, both=False):
    cells = broken_loop(cells)
    probe = "vlp vout vd dc 0 ac 0\nilp 0 vout dc 0 ac 0"
    nodes = settle(header, cells, extra, workdir, LOOP_DUT, probe=probe)
    text = "\n".join(["* tag regulator loop probe", header, *extra, cells, LOOP_DUT, *nodes,
                      "vraw vraw 0 {vdd}", "iload vout 0 {iload}", "cload vout 0 {cload}", probe,
                      ".control", "op", "print v(vout)",
                      "alter @vlp[acmag] = 1", "ac dec 40 0.1 1e8",
                      "alter @vlp[acmag] = 0", "alter @ilp[acmag] = 1", "ac dec 40 0.1 1e8",
                      "wrdata voltage.txt ac1.v(vd) ac1.v(vout) ac1.i(vlp)",
                      "wrdata current.txt ac2.v(vd) ac2.v(vout) ac2.i(vlp)", ".endc", ".end"])
    found = printed_values(benchsim.ngspice(text, workdir, "loop", recovered=True), ["v(vout)"])
    if abs(found["v(vout)"] - VOUT_TARGET) > VOUT_WINDOW:
        raise BenchError(f"VOUT is {found['v(vout)']:.3f} V at the operating point: the loop does not regulate")
    freq, (v_return, v_forward, _) = loopgain.read_columns((workdir / "voltage.txt").read_text(), 3)
    freq_i, (_, _, i_probe) = loopgain.read_columns((workdir / "current.txt").read_text(), 3)
    if len(freq) != len(freq_i) or not all(freq == freq_i):
        raise BenchError("the two injections do not share a frequency scale")
    tv = loopgain.voltage_gain(v_return, v_forward)
    ti = loopgain.current_gain(i_probe)
    gain = loopgain.middlebrook(tv, ti)
    crossover, margin = loopgain.phase_margin(freq, gain)
    figures = {"pm": margin}
    if both:
        figures["pm_current"] = loopgain.phase_margin(freq, ti)[1]
        figures["crossover_hz"] = crossover
    return figures


# TRANSIENT ROWS

# the logic that VOUT feeds draws its current only once it is powered: the load rises with VOUT
# up to 1 V and is the row's full current above
LOGIC_LOAD = "bload vout 0 i = {iload} * min(max(v(vout), 0), 1)"
START_END = 450          # us, end of the start-up run; VOUT is within 1 mV of its value at 1.5 ms by
                         # 342 us at worst in the runs that set DC_END, and FINAL_DRIFT voids a run
                         # that still moves
FINAL = (430, 450)       # us, the window of the final values
BROWNOUT = (60, 111)     # us into the brownout's run from the settled state: VRAW leaves 2.0 V and comes back
BROWNOUT_END = 460       # us, PGOOD must be back well before
LINESTEP_LEAD = 60       # us of the line step's run before its rise, from the settled state (.ic)
LINESTEP_HOLD = 400      # us at each level of the line step
DIP = (60, 71)           # us into the dip's run from the settled state: VRAW leaves {vdd} and comes back
DIP_BOTTOM = 0.7         # V, VRAW in the dip
DIP_END = 380            # us, the end of the dip's run; PGOOD came back at most 200 us after the return
                         # in runs of the bench's deck at the five corners (outside CI)
LOAD_LEAD = 60           # us of the load's run before its step, from the settled state (.ic)
LOAD_END = 260           # us, end of the load's run
BAND = 0.02              # startup_settle: within 2 % of the final value
FINAL_DRIFT = 2e-3       # V between two windows 40 us apart before the final value counts
STEPS = ("0.5u", "0.1u")  # maximum time steps of the startup and ref benches
VREF_DEAD = 0.3          # V: a VREF under it at the end of a run is the state without current
REF_END = 300            # us, end of the ref run; its final value is the average of the last 20 us,
                         # after PGOOD's edge (some 180 to 230 us), where the boost's end kicks VREF
REF_BAND = 0.01          # reference_settle: within 1 % of the final value (waveform.settle_time)
REF_ALONE = "xref vrawr vrefr 0 pgr ar vtr vfr vh1r vh2r 0 zr reference"   # KOFF low: no hold latch, kick armed


def wave(header, cells, extra, workdir, stem, elements, stop, vectors, step="0.1u", initial=()):
    """One transient with the block and the given elements (and .ic lines); returns time and the
    vectors."""
    lines = ["* tag regulator " + stem, header, *extra, cells, DUT, *elements, *initial, "cload vout 0 {cload}", GEAR,
             ".control", f"tran 0.05u {stop}u 0 {step}",
             f"wrdata {stem}.txt " + " ".join(vectors), ".endc", ".end"]
    simulate("\n".join(lines), workdir, stem)
    path = workdir / f"{stem}.txt"
    if not path.is_file():
        raise BenchError(f"the {stem} run wrote no {stem}.txt")
    return waveform.read(path.read_text(), len(vectors))


def steady(time, value, end, limit, what):
    """The average over the 20 us before end (us), if the 20 us window 40 us earlier agrees
    within limit (V); otherwise the value still moves and the run gives no figure."""
    late = waveform.average(time, value, (end - 20) * 1e-6, end * 1e-6)
    early = waveform.average(time, value, (end - 60) * 1e-6, (end - 40) * 1e-6)
    if abs(late - early) > limit:
        raise BenchError(f"{what} still moves by {abs(late - early) * 1e3:.2f} mV")
    return late


def final_value(time, value, what):
    return steady(time, value, FINAL[1], FINAL_DRIFT, f"{what} at the end of the run")


def started(final, what):
    """A VREF that ends near 0 V is the state without current, and the run gives no figure."""
    if final < VREF_DEAD:
        raise BenchError(f"VREF ends at {final:.3f} V in the {what} run: the reference did not start")
    return final


def startup_once(header, cells, extra, workdir, step):
    """VRAW from 0 to {vdd} in 1 us with the logic load and {cload}; everything from t = 0."""
    time, (vout, pgood, refok, vref, vraw) = wave(
        header, cells, extra, workdir, f"startup_{step}", [RAMP, LOGIC_LOAD], START_END,
        ["v(vout)", "v(pgood)", "v(refok)", "v(vref)", "v(vraw)"], step=step)
    vref_final = started(final_value(time, vref, "VREF"), "startup")
    final = final_value(time, vout, "VOUT")
    pgood_high = waveform.high(pgood, vout)
    if not pgood_high[time >= FINAL[0] * 1e-6].all():
        raise BenchError("PGOOD is not high over the final window")
    low, high = waveform.extremes_while(vout, pgood_high)
    at_refok = waveform.at_rises(vref, waveform.high(refok, vraw))
    return {"settle": waveform.settle_time(time, vout, final, BAND) * 1e6,
            "vpeak": float(vout.max()),
            "vout_pgood": low,
            "vout_pgood_high": high,
            "vref_refok": float(max(abs(at_refok / vref_final - 1))) * 100}


def both_steps(run):
    """Each figure of run(step) for every maximum time step, in the order of STEPS."""
    figures = {}
    for step in STEPS:
        for name, value in run(step).items():
            figures.setdefault(name, []).append(value)
    return figures


def startup(header, cells, extra, workdir):
    return both_steps(lambda step: startup_once(header, cells, extra, workdir, step))


def ref_once(header, cells, extra, workdir, step):
    """VREF of the block and the current of a second reference on its own supply VRAWR."""
    time, (vref, current) = wave(
        header, cells, extra, workdir, f"ref_{step}",
        [RAMP, "vrawr vrawr 0 pwl 0 0 1u {vdd}", REF_ALONE], REF_END,
        ["v(vref)", "i(vrawr)"], step=step)
    window = ((REF_END - 20) * 1e-6, REF_END * 1e-6)
    final = started(waveform.average(time, vref, *window), "ref")
    return {"vref": final,
            "settle_us": waveform.settle_time(time, vref, final, REF_BAND) * 1e6,
            "iref": -waveform.average(time, current, *window) * 1e6}


def ref(header, cells, extra, workdir):
    return both_steps(lambda step: ref_once(header, cells, extra, workdir, step))


def settled_start(header, cells, extra, workdir, load, level="{vdd}"):
    """.ic lines of the node voltages at the end of a settling run, for a run that starts there."""
    nodes = settle(header, cells, extra, workdir, DUT, load=load, level=level)
    return [line.replace(".nodeset", ".ic", 1) for line in nodes]


def brownout_run(header, cells, extra, workdir, vectors, initial, back, stem):
    """The brownout's run from the settled block at 2.0 V (initial, .ic lines) with the logic load:
    VRAW dips to 1.3 V at BROWNOUT[0] us and comes back at back us, with 1 us ramps."""
    start = BROWNOUT[0]
    low = f"{start + 1}u 1.3 " + (f"{back}u 1.3 " if back > start + 1 else "")
    source = f"vraw vraw 0 pwl 0 2.0 {start}u 2.0 {low}{back + 1}u 2.0"
    return wave(header, cells, extra, workdir, stem, [source, LOGIC_LOAD], BROWNOUT_END, vectors,
                initial=initial)


def brownout_once(header, cells, extra, workdir, initial, back, stem):
    time, (vout, pgood) = brownout_run(header, cells, extra, workdir, ["v(vout)", "v(pgood)"], initial,
                                       back, stem)
    start = BROWNOUT[0]
    pgood_high = waveform.high(pgood, vout)
    for where, end in (("before the dip", start), ("at the end of the run", BROWNOUT_END)):
        if not pgood_high[(time >= (end - 20) * 1e-6) & (time <= end * 1e-6)].all():
            raise BenchError(f"PGOOD is not high {where} ({stem})")
    mask = pgood_high & (time >= start * 1e-6)
    low, high = waveform.extremes_while(vout, mask)
    after = time >= start * 1e-6
    return {"vout_pgood": low, "vout_pgood_high": high, "vpeak": float(vout[after].max())}


def brownout(header, cells, extra, workdir):
    """VRAW 2.0 V, then 1.3 V with 1 us ramps, with the logic load and {cload}: once coming back as
    soon as it is down (no dwell) and once after 50 us at 1.3 V. The block is settled at 2.0 V
    (settle: the warm start, or DC_END us after a 1 us ramp); both dips' runs start from the node
    voltages at its end (.ic) and dip BROWNOUT[0] us later. Each figure is printed once for each run, no dwell first."""
    initial = settled_start(header, cells, extra, workdir, LOGIC_LOAD, level=2.0)
    figures = {}
    for back, stem in ((BROWNOUT[0] + 1, "brownout_nodwell"), (BROWNOUT[1], "brownout")):
        for name, value in brownout_once(header, cells, extra, workdir, initial, back, stem).items():
            figures.setdefault(name, []).append(value)
    return figures


def linestep(header, cells, extra, workdir):
    """VRAW 1.5 V to 3.0 V in 1 us and back in 1 us, each level held LINESTEP_HOLD us, with the
    logic load and {cload}. The block is settled at 1.5 V (settle: the warm start, or DC_END us
    after a 1 us ramp); the step's run starts from the node voltages at its end (.ic) and rises
    LINESTEP_LEAD us later. VOUT must
    be steady before each edge and at the end, and PGOOD high before the rise. vpeak and vlow are
    VOUT's extremes from the rise to the end, vref_shift VREF's largest departure from its average
    over the LINESTEP_LEAD us before the rise, pgood_falls the number of times PGOOD goes low."""
    initial = settled_start(header, cells, extra, workdir, LOGIC_LOAD, level=LINE_START)
    rise = LINESTEP_LEAD
    fall = rise + 1 + LINESTEP_HOLD
    end = fall + 1 + LINESTEP_HOLD
    source = (f"vraw vraw 0 pwl 0 {LINE_START} {rise}u {LINE_START} {rise + 1}u {LINE_END} "
              f"{fall}u {LINE_END} {fall + 1}u {LINE_START}")
    time, (vout, vref, pgood) = wave(header, cells, extra, workdir, "linestep", [source, LOGIC_LOAD], end,
                                     ["v(vout)", "v(vref)", "v(pgood)"], initial=initial)
    for where, at in (("before the rise", rise), ("before the fall", fall), ("at the end of the run", end)):
        steady(time, vout, at, FINAL_DRIFT, f"VOUT {where}")
    pgood_high = waveform.high(pgood, vout)
    lead = time <= rise * 1e-6
    if not pgood_high[lead].all():
        raise BenchError("PGOOD is not high before the rise")
    vref_before = started(waveform.average(time, vref, 0, rise * 1e-6), "linestep")
    after = time >= rise * 1e-6
    return {"vpeak": float(vout[after].max()), "vlow": float(vout[after].min()),
            "vref_shift": waveform.departure(time, vref, vref_before, rise * 1e-6) / vref_before * 100,
            "pgood_falls": waveform.falls(pgood_high[after])}


def dipreturn(header, cells, extra, workdir):
    """VRAW from {vdd} down to DIP_BOTTOM in 1 us, DIP[1] - DIP[0] - 1 us there and back to {vdd}
    in 1 us, with the logic load and {cload}. The block is
    settled at {vdd} (settle: the warm start, or DC_END us after a 1 us ramp); the dip's run starts
    from the node voltages at its end (.ic) and leaves {vdd} DIP[0] us later. VOUT must be steady
    before the dip. The return is a start-up that does not begin at 0 V, and PGOOD high over the
    last 20 us shows that the block came back into its window; VOUT may still move by a few mV there
    as the trim settles, which cannot raise the peak. vpeak is VOUT's highest value from the dip to
    the end, vref VREF's average over the last 20 us."""
    initial = settled_start(header, cells, extra, workdir, LOGIC_LOAD)
    start, back = DIP
    source = (f"vraw vraw 0 pwl 0 {{vdd}} {start}u {{vdd}} {start + 1}u {DIP_BOTTOM} {back}u {DIP_BOTTOM} "
              f"{back + 1}u {{vdd}}")
    time, (vout, pgood, vref) = wave(header, cells, extra, workdir, "dipreturn", [source, LOGIC_LOAD], DIP_END,
                                     ["v(vout)", "v(pgood)", "v(vref)"], initial=initial)
    return dip_figures(time, vout, pgood, vref)


def dip_figures(time, vout, pgood, vref, start=DIP[0], end=DIP_END):
    """The dipreturn bench's figures from its waveforms (time in s, the dip leaving at start us, the
    run ending at end us)."""
    steady(time, vout, start, FINAL_DRIFT, "VOUT before the dip")
    if not waveform.high(pgood, vout)[time >= (end - 20) * 1e-6].all():
        raise BenchError("PGOOD is not high at the end of the run after the dip")
    return {"vpeak": float(vout[time >= start * 1e-6].max()),
            "vref": waveform.average(time, vref, (end - 20) * 1e-6, end * 1e-6)}


def load(header, cells, extra, workdir):
    """0 to 50 uA and back with 1 us edges. The block is settled at {vdd} with no load (settle: the
    warm start, or DC_END us after a 1 us ramp); the step's run starts from the node voltages at its end (.ic, solved as an
    operating point with every node held there) and steps LOAD_LEAD us later."""
    initial = settled_start(header, cells, extra, workdir, "iload vout 0 0")
    at = LOAD_LEAD
    step = f"iload vout 0 pwl 0 0 {at}u 0 {at + 1}u 50u {at + 100}u 50u {at + 101}u 0"
    time, (vout,) = wave(header, cells, extra, workdir, "load", ["vraw vraw 0 {vdd}", step],
                         LOAD_END, ["v(vout)"], initial=initial)
    before = steady(time, vout, at, SETTLED, "VOUT before the step")
    return {"dv": waveform.departure(time, vout, before, at * 1e-6) * 1e3}


def supply_gain(header, cells, extra, workdir, frequency):
    """|VOUT / VRAW| at one frequency, about the operating point of a settled transient."""
    nodes = settle(header, cells, extra, workdir, DUT)
    text = "\n".join(["* tag regulator supply rejection", header, *extra, cells, DUT, *nodes,
                      "vraw vraw 0 dc {vdd} ac 1", "iload vout 0 {iload}", "cload vout 0 {cload}",
                      ".control", "op", "print v(vout)", f"ac lin 1 {frequency:g} {frequency:g}",
                      "let gain = mag(v(vout))", "print gain", ".endc", ".end"])
    found = printed_values(benchsim.ngspice(text, workdir, "supply", recovered=True), ["v(vout)", "gain"])
    if abs(found["v(vout)"] - VOUT_TARGET) > VOUT_WINDOW:
        raise BenchError(f"VOUT is {found['v(vout)']:.3f} V at the operating point: the block does not regulate")
    if not found["gain"] > 0:
        raise BenchError(f"the gain from VRAW to VOUT is {found['gain']}")
    return found["gain"]


def psrr(header, cells, extra, workdir):
    return {"psrr_1mhz": -20 * math.log10(supply_gain(header, cells, extra, workdir, 1e6))}


def ripple(header, cells, extra, workdir):
    """VOUT ripple for 100 mV peak-to-peak at 920 MHz on VRAW, from the small-signal gain."""
    return {"ripple": 100 * supply_gain(header, cells, extra, workdir, 920e6)}


# THE REFERENCE'S ROWS

REF_TEMPS = (-30, -10, 10, 27, 40, 50)   # C; the tc bench's temperatures
REF_LOAD = "cout vout 0 10p"


def vref_run(header, cells, extra, workdir, stem, source, stop, measures):
    """One transient of the block with 10 pF on VOUT and no load, in 0.5 us steps (1 us past 1 ms of
    run), and the named measures of v(vref), each a meas line's function and window."""
    step = "1u" if stop > 1000 else "0.5u"
    lines = ["* tag regulator " + stem, header, *extra, cells, DUT, source, REF_LOAD, GEAR, ".control",
             f"tran {step} {stop}u"]
    for name, (function, start, end) in measures.items():
        lines.append(f"meas tran {name} {function} v(vref) from={start}u to={end}u")
    lines += [f"print {name}" for name in measures] + [".endc", ".end"]
    return printed_values(simulate("\n".join(lines), workdir, stem), list(measures))


def at_temperature(header, temp):
    """The header with its .temp line set to temp."""
    if not re.search(r"^\.temp\s", header, re.MULTILINE):
        return header + f"\n.temp {temp}\n"
    return re.sub(r"^\.temp\s.*$", f".temp {temp}", header, flags=re.MULTILINE)


def tc(header, cells, extra, workdir):
    """VREF of the settled block at each of REF_TEMPS, with 10 pF on VOUT and no load: the last 20 us
    of the warm start, or 480 to 500 us after a 1 us ramp where the warm start does not count.
    vref_tc is the box figure over 80 C, vref_drift_mv the largest swing of VREF over the last 50 us
    of the run. The plain deck read VREF at 180 to 200 us, where the start-up's release and RUN edges
    (up to some 160 us at ss_cold) still moved it by up to 9 mV and took the box figure at ss_cold
    from 29 to 87 ppm/C."""
    vrefs, spans = [], []
    for temp in REF_TEMPS:
        stem, at_temp = f"tc_{temp}", at_temperature(header, temp)
        try:
            _, found = warm(at_temp, cells, extra, workdir, DUT, [REF_LOAD], "{vdd}", stem)
            found = {"vnow": found["vr0"], "vtop": found["vrtop"], "vbottom": found["vrbottom"]}
        except WarmMiss as error:
            missed(stem, error)
            found = vref_run(at_temp, cells, extra, workdir, stem, RAMP, 500,
                             {"vnow": ("avg", 480, 500), "vtop": ("max", 450, 500), "vbottom": ("min", 450, 500)})
        vrefs.append(started(found["vnow"], f"tc at {temp} C"))
        spans.append(found["vtop"] - found["vbottom"])
    room = vrefs[REF_TEMPS.index(27)]
    return {"vref_tc": (max(vrefs) - min(vrefs)) / (room * 80) * 1e6,
            "vref_cold": vrefs[0], "vref_room": room, "vref_hot": vrefs[-1],
            "vref_drift_mv": max(spans) * 1e3}


def lowrail(header, cells, extra, workdir):
    """VREF at VRAW = 1.35 V (430 to 450 us) against 2.0 V (280 to 300 us), after a start at {vdd}."""
    found = vref_run(header, cells, extra, workdir, "lowrail",
                     "vraw vraw 0 pwl 0 0 1u {vdd} 150u {vdd} 160u 2.0 300u 2.0 310u 1.35", 450,
                     {"vhigh": ("avg", 280, 300), "vlow": ("avg", 430, 450)})
    high = started(found["vhigh"], "lowrail")
    return {"vref_shift": abs(found["vlow"] - high) / high * 100}


def slowramp(header, cells, extra, workdir):
    """VREF over the last 100 us of a 2 ms run after a 1 ms VRAW ramp (the weak-field start)."""
    found = vref_run(header, cells, extra, workdir, "slowramp", "vraw vraw 0 pwl 0 0 1m {vdd}", 2000,
                     {"vfinal": ("avg", 1900, 2000)})
    return {"vref": found["vfinal"]}


MODES = {"tc": tc, "lowrail": lowrail, "slowramp": slowramp, "ref": ref, "dc": dc, "line": line,
         "loop": loop, "startup": startup, "brownout": brownout, "linestep": linestep, "dipreturn": dipreturn, "load": load,
         "psrr": psrr, "ripple": ripple}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in MODES or argv[1:] not in ([], ["--both"]) or (argv[1:] and argv[0] != "loop"):
        print("usage: python3 benches/regulator.py " + "|".join(MODES) + " [--both, loop only]", file=sys.stderr)
        return 2
    try:
        header, cells, extra, workdir = environment(argv[0])
        options = {"both": True} if argv[1:] else {}
        figures = MODES[argv[0]](header, cells, extra, workdir, **options)
    except (BenchError, loopgain.LoopError, waveform.WaveError, benchsim.SimError) as error:
        print(f"regulator {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
