"""Run one bench on schematic netlists with the SG13G2 models in ngspice."""

import math
import os
import pathlib
import re
import subprocess

KIT = "ihp-sg13g2"
CORNERS = {                # process: (MOS, resistor, capacitor) library sections
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),
}
ITERATIONS = "itl1=200 itl2=100 gminsteps=20 srcsteps=20"
GUARD_SECONDS = 600        # only to fail a hung run

FIGURE = re.compile(r"^(\S+) = (.*)$")
PRINT = re.compile(r"^\s*print\s+(\w+)\s*$", re.IGNORECASE)
TROUBLE = re.compile(r"^\s*(error|fatal)\b|interrupted|aborted|not available|no convergence|singular matrix",
                     re.IGNORECASE)


class SimError(RuntimeError):
    """A bench that did not run to the end with every figure printed."""


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / "models").is_dir():
        raise SimError(f"no ngspice models under {folder}")
    return folder


def printed(bench_text):
    """Names of the vectors that the bench prints one by one."""
    return [match.group(1) for match in map(PRINT.match, bench_text.splitlines()) if match]


def deck(bench_path, bench_text, netlist_paths, vdd, corner, temp, models):
    mos, res, cap = CORNERS[corner]
    lines = [
        f"* {bench_path.stem} at {corner}, {vdd} V, {temp} C",
        f'.lib "{models / "cornerMOShv.lib"}" {mos}',
        f'.lib "{models / "cornerRES.lib"}" {res}',
        f'.lib "{models / "cornerCAP.lib"}" {cap}',
    ]
    lines += [f'.include "{pathlib.Path(path).resolve()}"' for path in netlist_paths]
    lines += [f".option {ITERATIONS}", f".temp {temp}"]
    lines.append(bench_text.replace("{vdd}", f"{vdd}"))
    return "\n".join(lines) + "\n"


def parse(output, expected):
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimError(f"cannot read figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise SimError(f"figure {name} is {text}")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SimError(f"figures not printed: {' '.join(missing)}")
    return figures


def run(bench_path, netlist_paths, vdd=2.0, corner="tt", *, workdir, temp=27, figures=()):
    """Simulate the bench and return its printed figures by name."""
    bench_path = pathlib.Path(bench_path)
    if not bench_path.is_file():
        raise SimError(f"no bench file {bench_path}")
    for path in netlist_paths:
        if not pathlib.Path(path).is_file():
            raise SimError(f"no netlist file {path}")
    if corner not in CORNERS:
        raise SimError(f"unknown corner {corner!r}")

    # deck and init file
    kit = kit_folder()
    bench_text = bench_path.read_text()
    expected = list(dict.fromkeys(printed(bench_text) + list(figures)))
    text = deck(bench_path, bench_text, netlist_paths, vdd, corner, temp, kit / "models")
    return parse(ngspice(text, workdir, bench_path.stem), expected)


RECOVERED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


def ngspice(text, workdir, stem, recovered=False):
    """Run one deck in workdir with the kit's init file and return what ngspice printed.

    ngspice reads the .spiceinit in its working folder, which loads the OSDI models. With
    recovered, a singular matrix that ngspice reported and then stepped out of (gmin or source
    stepping completed) does not fail the run; every other trouble line still does.
    """
    kit = kit_folder()
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{stem}.sp"
    deck_path.write_text(text)
    # one thread a run: ngspice's own default starts a second, spinning thread, which the
    # environment's OMP_NUM_THREADS does not stop, and which slows a run tenfold on two cores
    (workdir / ".spiceinit").write_text("set num_threads=1\n" + (kit / ".spiceinit").read_text())
    env = dict(os.environ, PDK=KIT, PDK_ROOT=os.environ["PDK_ROOT"], OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice ran past {GUARD_SECONDS} s on {deck_path}") from None
    output = done.stdout + done.stderr
    (workdir / f"{stem}.log").write_text(output)

    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
    if recovered and RECOVERED.search(output):
        trouble = [line for line in trouble if not line.lower().startswith("warning: singular matrix")]
    if done.returncode != 0 or trouble:
        first = trouble[0] if trouble else "no message"
        raise SimError(f"ngspice failed on {deck_path} (exit {done.returncode}): {first}")
    return done.stdout
