"""Current budget of the tag regulator at typical, counted branch by branch from the drawn sizes.

Each static branch from VRAW is a copy of a current that the reference sets: the core branch
current I1 + I2 (pmos mirrors with gate PG, against MP1) or I1 (nmos mirrors with gate A,
against M7). A copy carries that current scaled by its W/L against the device it copies, which
holds for long-channel devices in subthreshold to some 10 %. The sizes come from
xschem/source, so the budget follows the drawing; the currents I1 and I2 come from akis.sizing.
The divider draws VOUT / (Rf0 + Rf1) from the pass device. The start-up's holds, timer and fast
bias draw current only until the soft start is over (the latch and its inverters are CMOS, the
timer's capacitor stops its charging copy once charged, and the fast bias and the trim's preset
are switched out), so none of them has a row; the latch's loss-of-current sense MLD, which draws
its copy into MAD all the time, has one. Power-good's own timer (MGC into CGD) draws only
while PGOOD is low: its keeper holds CGD at VRAW once the delay is over. MBT, which lets the
OTA's boost fade, draws only until BSTB reaches VRAW.
The supply-step injector in tag_buffer (CQ, MQF, MQD, MQM, MQP, MQS) is class B: it has no
branch of its own, and the rest current where its node QI sits between MQF and MQD, some 5 nA
at tt, is not counted.

    python3 -m akis.budget      prints the table with its sum and the margin under 1 uA
"""

import sys
from pathlib import Path

from akis import schematic, sizing
from akis.tech import RPPD_GROW, RPPD_HEADS, RPPD_SHEET

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "xschem" / "source"
VOUT = 1.2
LIMIT = 1e-6


class BudgetError(Exception):
    pass


def value(text):
    """A SPICE number with an SI suffix (the forms the sources use)."""
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    text = text.strip().lower()
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise BudgetError(f"cannot read the number {text!r}") from None


def devices(folder=SOURCES):
    """Every kit device of every block, by BLOCK.NAME, as (model, parameters)."""
    found = {}
    for path in sorted(Path(folder).glob("*.cir")):
        block = schematic.parse(path)
        for name, _, model, parameters in block.devices:
            found[f"{block.name}.{name[1:].upper()}"] = (model, dict(word.split("=", 1) for word in parameters))
    if not found:
        raise BudgetError(f"no sources in {folder}")
    return found


def aspect(found, key):
    if key not in found:
        raise BudgetError(f"no device {key} in the sources")
    model, parameters = found[key]
    if model not in schematic.MOS:
        raise BudgetError(f"{key} is a {model}, not a MOS device")
    return value(parameters["w"]) / value(parameters["l"])


def resistance(found, key):
    if key not in found or found[key][0] != "rppd":
        raise BudgetError(f"no rppd {key} in the sources")
    width = value(found[key][1]["w"])
    return RPPD_SHEET * value(found[key][1]["l"]) / (width + RPPD_GROW) + RPPD_HEADS / width


def branches(found=None, result=None):
    """(block, branch, current in A, note) for every static branch at zero load."""
    found = found if found is not None else devices()
    result = result if result is not None else sizing.size(sizing.load())
    core = result.i1 + result.i2

    def pg(key):        # a pmos copy of the core branch current
        return core * aspect(found, key) / aspect(found, "reference.MP1")

    def a(key):         # an nmos copy of M7's current I1
        return result.i1 * aspect(found, key) / aspect(found, "reference.M7")

    tail_a = a("reference.MT")
    tail_pg = pg("reference.MTP") * aspect(found, "reference.MT2") / aspect(found, "reference.MTD")
    amp_tail = pg("tag_amp.MT")
    half = amp_tail / 2

    def ratio(key, diode):
        return aspect(found, key) / aspect(found, diode)

    # the current buffer: MPB feeds the nmos line (MND); MNBA to MNBD, two by two in series, copy
    # MND into the pmos line (MPDA to MPDD, two by two); the stack carries the pmos line times its
    # mirror, MNS gives the nmos side 26 parts of 30 and the trim MTR the rest; MPT feeds the trim's
    # diode MTD, and MQ1, MQ2 and MPY copy the OTA's halves
    nmos_line = pg("tag_buffer.MPB")
    pmos_line = nmos_line * ratio("tag_buffer.MNBA", "tag_buffer.MND")
    stack = pmos_line * ratio("tag_buffer.MPS", "tag_buffer.MPDA")
    trim_copies = half * (ratio("tag_buffer.MQ1", "tag_amp.MN1")
                          + 2 * ratio("tag_buffer.MQ2", "tag_amp.MN2") * ratio("tag_buffer.MPY", "tag_buffer.MPX"))
    trim_feed = pmos_line * ratio("tag_buffer.MPT", "tag_buffer.MPDA")
    rows = [
        ("reference", "three core branches MP1 to MP3", 3 * core, "I1 + I2 each"),
        ("reference", "amplifier tail MT (gate A) and MT2", tail_a + tail_pg, "MT2 copies MTP through MTD"),
        ("reference", "tail bias MTP", pg("reference.MTP"), ""),
        ("reference", "start-up sense MZU", pg("reference.MZU"), "into MZ and MZR; MZD and MSP carry nothing"),
        ("error amplifier", "tail MT", amp_tail, ""),
        ("error amplifier", "MP3 and MPO branches", 2 * half * ratio("tag_amp.MN1B", "tag_amp.MN1"),
         "each half of the tail, at balance"),
        ("error amplifier", "over-voltage comparator OV", half * ratio("tag_amp.MP3O", "tag_amp.MP3"),
         "OV held low: the pull-up MP3O sets it"),
        ("current buffer", "bias lines MPB and MNB2", nmos_line + pmos_line, "one mirror for both sides; MNB2 is two by two units"),
        ("current buffer", "stack MPS, MCP, MCN, MNS with MTR", stack, "the pmos line times its mirror"),
        ("current buffer", "trim copies MQ1, MQ2, MPY and feed MPT", trim_copies + trim_feed,
         "three eighths of the OTA's halves"),
        ("divider", "Rf0 + Rf1", VOUT / sum(resistance(found, f"tag_regulator.RF{i}") for i in
                                            ("0A", "0B", "0C", "0D", "1A", "1B", "1C", "1D")),
         "through the pass device"),
        ("power-good", "comparator tail MCT", pg("tag_pgood.MCT"), "MC3P is off while OKX is high"),
        ("power-good", "upper comparator tail MUT", pg("tag_pgood.MUT"), "MU3P is off while OKHX is high, in band"),
        ("power-good", "headroom MH0 and pull-up MHR", pg("tag_pgood.MH0") + pg("tag_pgood.MHR"),
         "MHX is cut off by MHS while the headroom is good"),
        ("power-good", "delay threshold pull-up MDTP", pg("tag_pgood.MDTP"), "MDC stops once CD is charged"),
        ("start-up", "loss-of-current sense MLD", pg("tag_regulator.MLD"), "into MAD (gate A), which holds LD near VSS"),
    ]
    return rows


def table(rows):
    total = sum(row[2] for row in rows)
    lines = ["| block | branch | current | note |", "|---|---|---|---|"]
    lines += [f"| {block} | {branch} | {current * 1e9:.1f} nA | {note} |" for block, branch, current, note in rows]
    lines.append(f"| all | total at zero load | {total * 1e9:.0f} nA | "
                 f"{(1 - total / LIMIT) * 100:.0f} % under the 1 uA limit |")
    return "\n".join(lines), total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m akis.budget", file=sys.stderr)
        return 2
    try:
        text, _ = table(branches())
    except (BudgetError, schematic.SchematicError, sizing.SizingError, sizing.DataError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
