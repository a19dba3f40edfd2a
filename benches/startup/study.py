# ==============================================================================
# study.py    Solver and early-end studies of the startup testbench
# ==============================================================================

import argparse
import hashlib
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from amaxon.measure import MeasureError                                  # noqa: E402
from amaxon.measure.convergence import LIMIT, compare, read_run          # noqa: E402
from amaxon.measure.pulses import read_wrdata                           # noqa: E402

DECK      = Path("benches/startup/startup.spice")
CONFIG    = "signoff/pulse_ring.toml"
LAYOUT    = Path("build/gds/pulse_ring.gds")
WORK      = Path("build/study")
RAMP_END  = 100e-6
LEVEL     = 1.65
OUTPUTS   = [f"out{number}" for number in range(1, 7)]
CORNERS   = ("tt", "ss_cold", "ff_hot")
FINER     = 4          # reltol and largest step divided by this
JOBS      = max(1, (os.cpu_count() or 2) - 2)

# Solver settings under study: reltol, integration method, largest step.
# Every copy solves with KLU, as the deck does.
SETTINGS = {
    "tight":    (1e-4, "gear", 0.5e-6),
    "medium":   (3e-4, "gear", 0.5e-6),
    "loose":    (1e-3, "gear", 0.5e-6),
    "defaults": (1e-3, "trap", 0.5e-6),
}

OPTION_LINE = re.compile(r"^\.option\b.*$", re.MULTILINE)
STEP_LINE   = re.compile(r"^let step\s*=.*$", re.MULTILINE)
EARLY_LINE  = re.compile(r"^let early\s*=\s*1\s*$", re.MULTILINE)
FIGURE      = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck copies
# ------------------------------------------------------------------------------

def variant(text, reltol=None, method=None, step=None, early=True):
    """The deck's text with its solver line, largest step or early end
    replaced. Each line must be found once."""
    if reltol is not None:
        if len(OPTION_LINE.findall(text)) != 1:
            raise StudyError("the deck has no single .option line")
        text = OPTION_LINE.sub(f".option reltol={reltol:g} method={method} "
                               "klu", text)
    if step is not None:
        if len(STEP_LINE.findall(text)) != 1:
            raise StudyError("the deck has no single 'let step' line")
        text = STEP_LINE.sub(f"let step   = {step:g}", text)
    if not early:
        if len(EARLY_LINE.findall(text)) != 1:
            raise StudyError("the deck has no single 'let early = 1' line")
        text = EARLY_LINE.sub("let early  = 0", text)
    return text


SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


def deck_settings(text):
    """(reltol, method, largest step) that the deck's text runs with."""
    options = OPTION_LINE.findall(text)
    steps = STEP_LINE.findall(text)
    if len(options) != 1 or len(steps) != 1:
        raise StudyError("the deck has no single .option or 'let step' line")
    pairs = dict(re.findall(r"(\w+)=(\S+)", options[0].lower()))
    step = re.fullmatch(r"let step\s*=\s*([\d.eE+-]+)([mun]?)\s*",
                        steps[0])
    try:
        reltol = float(pairs.get("reltol", "1e-3"))
    except ValueError:
        raise StudyError(f"reltol {pairs['reltol']!r} is not a number") \
            from None
    if step is None:
        raise StudyError(f"step line {steps[0]!r} is not a number")
    return (reltol, pairs.get("method", "trap"),
            float(step.group(1)) * SUFFIXES[step.group(2)])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

SCHEMATIC = []     # ["--schematic"] runs the schematics


def simulate(name, text, corner, samples=0):
    """Run a deck copy through signoff sim. Returns (folder, CPU seconds).

    A folder that holds the CPU time of an earlier call with the same
    deck, layout and netlist choice is taken as it is. Each run of the call
    takes a core of its own.
    signoff sim exits 1 when a row goes unmet, which a study expects, so
    only a missing waveform file fails.
    """
    folder = WORK / name
    deck = folder / "startup.spice"
    spent = folder / "cpu_seconds"
    runs = folder / "run" / "spec" / "startup"
    inputs = hashlib.sha256(text.encode())
    inputs.update(" ".join(SCHEMATIC).encode())
    if not SCHEMATIC:
        if not LAYOUT.is_file():
            raise StudyError(f"{LAYOUT} is missing (make layout)")
        inputs.update(LAYOUT.read_bytes())
    key = inputs.hexdigest()
    if spent.is_file() and spent.read_text().split()[1:] == [key]:
        return runs, float(spent.read_text().split()[0])

    folder.mkdir(parents=True, exist_ok=True)
    spent.unlink(missing_ok=True)
    deck.write_text(text)
    command = ["signoff", "sim", CONFIG, "startup", "--corner", corner,
               "--samples", str(samples), "-j", str(1 + samples),
               "-D", f"startup_deck={deck}", "--out", str(folder / "run"),
               *SCHEMATIC]
    with open(folder / "sim.log", "w") as log:
        process = subprocess.Popen(command, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, _, usage = os.wait4(process.pid, 0)
    written = list(runs.glob("*/startup.data")) if runs.is_dir() else []
    if len(written) != 1 + samples:
        raise StudyError(f"signoff sim wrote {len(written)} of {1 + samples} "
                         f"waveform files for {name}: see "
                         f"{folder / 'sim.log'}")
    cpu = usage.ru_utime + usage.ru_stime
    spent.write_text(f"{cpu:.1f} {key}\n")
    return runs, cpu


def run_folder(base, corner, sample=None):
    """The folder of one run under a signoff sim output."""
    name = corner if sample is None else f"{corner}_sample_{sample}"
    folder = base / name
    if not (folder / "run.log").is_file():
        found = sorted(path.name for path in base.iterdir() if path.is_dir())
        raise StudyError(f"no run {name} under {base} (found {found})")
    return folder


def printed(folder):
    """Figures that the deck and its post script printed."""
    text = "\n".join((folder / name).read_text()
                     for name in ("run.log", "post.log")
                     if (folder / name).is_file())
    return {name: float(value) for name, value in FIGURE.findall(text)
            if re.fullmatch(r"[-+.\deE]+", value)}


def loaded(folder):
    columns = read_wrdata(folder / "startup.data", [*OUTPUTS, "ivdd"])
    return read_run(columns["time"], [columns[name] for name in OUTPUTS],
                    columns["ivdd"], RAMP_END, LEVEL)


# ------------------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------------------

def convergence(names, corners, workers=JOBS):
    """Each setting against reltol and the largest step divided by FINER."""
    text = DECK.read_text()
    jobs = []
    for name in names:
        reltol, method, step = SETTINGS[name]
        jobs.append((f"{name}", variant(text, reltol, method, step)))
        jobs.append((f"{name}_finer", variant(text, reltol / FINER, method,
                                              step / FINER)))
    runs = {}
    with ThreadPoolExecutor(workers) as pool:
        futures = {(job, corner): pool.submit(simulate, f"{job}_{corner}",
                                              deck, corner)
                   for job, deck in jobs for corner in corners}
        for key, future in futures.items():
            runs[key] = future.result()

    print(f"{'setting':<16}{'corner':<9}{'rotations':>10}{'points':>9}"
          f"{'cpu s':>9}{'settle':>8}")
    for (job, corner), (base, cpu) in sorted(runs.items()):
        found = printed(run_folder(base, corner))
        if found.get("settle_rotations") is None:
            print(f"{job} {corner}: no single-pulse window")
        print(f"{job:<16}{corner:<9}{found.get('rotations', float('nan')):>10.0f}"
              f"{found.get('timepoints', float('nan')):>9.0f}{cpu:>9.0f}"
              f"{found.get('settle_rotations', float('nan')):>8.0f}")

    passed = {}
    for name in names:
        verdicts = []
        for corner in corners:
            reference = loaded(run_folder(runs[(name, corner)][0], corner))
            finer = loaded(run_folder(runs[(f"{name}_finer", corner)][0],
                                      corner))
            try:
                verdict = compare(reference, finer)
            except MeasureError as error:
                print(f"{name} {corner}: not compared ({error})")
                verdicts.append(False)
                continue
            moves = ", ".join(f"{key} {100 * value:.3f} %"
                              for key, value in verdict.moves.items())
            print(f"{name} {corner}: settle {verdict.settle[0]} and "
                  f"{verdict.settle[1]}, over {verdict.count} rotations: "
                  f"{moves}: {'pass' if verdict.passed else 'fail'}")
            verdicts.append(verdict.passed)
        passed[name] = all(verdicts)
        print(f"{name}: {'passes' if passed[name] else 'fails'} at "
              f"{', '.join(corners)}")
    return passed


# Counts of the run and the times of its rate window
COUNTS = ("rotations", "timepoints", "window_rotations", "tfirst", "tlast")


def differing(early, full, limit=LIMIT):
    """Figures that a run which ended early and the same run taken to its
    end do not share: a figure printed by one only, another settle count,
    or any other figure more than limit apart. Counts of the run itself
    are not compared."""
    found = []
    for name in sorted(set(early) | set(full)):
        if name in COUNTS:
            continue
        first, second = early.get(name), full.get(name)
        if first is None or second is None:
            found.append(name)
        elif name == "settle_rotations":
            if first != second:
                found.append(name)
        elif abs(first - second) > limit * abs(second):
            found.append(name)
    return found


def early_end(corner, samples):
    """A run that ended early against the same run taken to 42 rotations."""
    text = DECK.read_text()
    tag = f"{corner}_samples{samples}"
    with ThreadPoolExecutor(2) as pool:
        early = pool.submit(simulate, f"early_{tag}", text, corner, samples)
        full = pool.submit(simulate, f"full_{tag}", variant(text, early=False),
                           corner, samples)
        early, full = early.result(), full.result()

    same = True
    points = [None] + list(range(1, samples + 1)) if samples else [None]
    for sample in points:
        first = printed(run_folder(early[0], corner, sample))
        second = printed(run_folder(full[0], corner, sample))
        label = corner if sample is None else f"{corner} sample {sample}"
        differ = differing(first, second)
        same = same and not differ
        for name in sorted(set(first) | set(second)):
            print(f"{label}: {name} {first.get(name)} and {second.get(name)}"
                  f"{', differ' if name in differ else ''}")
    print(f"early end at {corner}: {'same figures' if same else 'differs'}, "
          f"CPU {early[1]:.0f} s against {full[1]:.0f} s")
    return same


def main():
    parser = argparse.ArgumentParser(
        description="solver and early-end studies of the startup testbench")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--jobs", type=int, default=JOBS)
    studies = parser.add_subparsers(dest="study", required=True)
    solver = studies.add_parser("convergence")
    solver.add_argument("--setting", action="append",
                        choices=sorted(SETTINGS))
    solver.add_argument("--corner", action="append", choices=CORNERS)
    ending = studies.add_parser("early")
    ending.add_argument("--corner", default="ss_cold", choices=CORNERS)
    ending.add_argument("--samples", type=int, default=0)
    options = parser.parse_args()
    if options.schematic:
        SCHEMATIC.append("--schematic")

    if options.study == "convergence":
        passed = convergence(options.setting or sorted(SETTINGS),
                             options.corner or CORNERS, options.jobs)
        cheapest = [name for name in ("defaults", "loose", "medium", "tight")
                    if passed.get(name)]
        print(f"cheapest setting that passes: "
              f"{cheapest[0] if cheapest else 'none'}")
    else:
        early_end(options.corner, options.samples)


if __name__ == "__main__":
    try:
        main()
    except (StudyError, MeasureError) as error:
        print(f"study: {error}", file=sys.stderr)
        sys.exit(1)
