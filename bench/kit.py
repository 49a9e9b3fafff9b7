"""Kit corners and ngspice runs for the project's own block benches.

Block benches that are not sign-off benches (make targets) use this to build the same
model header that a sign-off run hands to a command bench, so that a bench run by hand
and one run by signoff see the same kit.
"""
import os
import pathlib
import resource
import subprocess
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

PROCESS_DIODE = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}


# Crossed cases, each a locked corner with some of its settings moved to the other end of
# the specification's ranges. They are run by make crossed and never enter sign-off.
CROSSED = {
    "slow_cold": ("slow", {"temp": -40}),
    "fast_hot_low": ("fast", {"temp": 105, "vdd": 1.14, "vcc": 2.375}),
    "fast_passives_wcs": ("fast", {"res": "wcs", "cap": "wcs", "temp": 25, "vdd": 1.2, "vcc": 2.5}),
    "slow_passives_bcs": ("slow", {"res": "bcs", "cap": "bcs", "temp": 25, "vdd": 1.2, "vcc": 2.5}),
    # split supplies: each inside its 5%, at opposite ends
    "slow_vcc_high_vdd_low": ("slow", {"vcc": 2.625}),
    "slow_vcc_low_vdd_high": ("slow", {"vdd": 1.26}),
    "fast_vcc_high_vdd_low": ("fast", {"vdd": 1.14}),
    "fast_vcc_low_vdd_high": ("fast", {"vcc": 2.375}),
}


def corners():
    """The locked corners, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def corner_settings(name, temp=None, vdd=None, vcc=None, process=None, res=None, cap=None, hbt=None):
    """Process, temperature and supplies of a locked corner or a crossed case, with optional overrides."""
    base, moved = CROSSED.get(name, (name, {}))
    locked = corners()
    if base not in locked:
        raise KeyError(f"unknown corner {name}")
    corner = locked[base]
    settings = {
        "name": name,
        "process": corner["process"],
        "res": corner.get("res", "typ"),
        "cap": corner.get("cap", "typ"),
        "hbt": corner.get("hbt", "typ"),
        "temp": corner["temp"],
        "vdd": corner["vdd"],
        "vcc": corner.get("params", {}).get("vcc", 2.5),
    }
    settings.update(moved)
    given = {"temp": temp, "vdd": vdd, "vcc": vcc, "process": process, "res": res, "cap": cap, "hbt": hbt}
    settings.update({key: value for key, value in given.items() if value is not None})
    return settings


def header_text(settings, mismatch=False):
    process = settings["process"]
    suffix = "_mismatch" if mismatch else ""
    lib = MODELS / "models"
    lines = [
        f"* {settings['name']}: {process} devices, res {settings['res']}, cap {settings['cap']}, "
        f"hbt {settings['hbt']}",
        f".lib {lib}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {lib}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {lib}/cornerRES.lib res_{settings['res']}{suffix}",
        f".lib {lib}/cornerCAP.lib cap_{settings['cap']}{suffix}",
        f".lib {lib}/cornerHBT.lib hbt_{settings['hbt']}{suffix}",
        f".lib {lib}/cornerDIO.lib dio_{PROCESS_DIODE[process]}",
        f".include {lib}/sg13g2_bondpad.lib",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        f".param vcc={settings['vcc']}",
    ]
    return "\n".join(lines) + "\n"


SPICEINIT = """set num_threads=1
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
osdi '{osdi}/mosvar.osdi'
"""


def prepare(run_dir, settings=None, header=None):
    """Make a run folder with .spiceinit and header.spice; returns the header path.

    Under signoff the header it hands over is used as it is.
    """
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT.format(osdi=MODELS / "osdi"))
    target = run_dir / "header.spice"
    if header is not None:
        text = pathlib.Path(header).read_text()
    else:
        text = header_text(settings)
    target.write_text(text)
    return target


def run_ngspice(deck, run_dir, timeout_count=None):
    """Run one deck in batch mode, one thread; returns (log text, CPU seconds).

    A non-zero exit or an 'Error' line in the log raises, because a failed run must
    never read as a result.
    """
    run_dir = pathlib.Path(run_dir).resolve()
    deck = pathlib.Path(deck).resolve()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (run_dir / (pathlib.Path(deck).stem + ".log")).write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    fatal = [line for line in log.splitlines()
             if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if result.returncode != 0 or fatal:
        raise RuntimeError(f"ngspice failed on {deck}: exit {result.returncode}; "
                           + "; ".join(fatal[:5]))
    return log, cpu


def leaf_files():
    """Every leaf block file; the lane top is included by the decks that use it."""
    return sorted(path for path in (ROOT / "circuits").glob("*.sp") if path.stem != "rx_lane")


def simulate(deck, corner, run_dir, extra=()):
    """Run a plain bench deck by hand as signoff would: kit header and leaf cells ahead of it.

    extra names more files to include after the cells (the channel model, for example).
    """
    run_dir = pathlib.Path(run_dir).resolve()
    header = prepare(run_dir, corner_settings(corner))
    body = pathlib.Path(deck).read_text().splitlines()
    files = leaf_files() + [pathlib.Path(path).resolve() for path in extra]
    cells = "\n".join(f".include {path}" for path in files)
    text = "\n".join([body[0], f".include {header}", cells] + body[1:]) + "\n"
    target = run_dir / pathlib.Path(deck).name
    target.write_text(text)
    return run_ngspice(target, run_dir)


# power-up from zero for block decks

# Newton, gmin and source stepping find no operating point for the decks that hold dfe_core
# at some crossed cases (ss devices at 25 C). A deck that fails there is run again
# from a power-up from zero under uic, as the lane bench runs, with its stimulus moved by
# lanebase.SETTLE_TIME. A deck whose operating point is found runs as it always did.
NO_OPERATING_POINT = ("operating point could not be simulated", "transient op failed",
                      "dc solution failed", "gmin stepping failed", "source stepping failed",
                      "op simulation(s) aborted")
SUPPLY_NODES = ("vcc", "vdd")
ANALYSES = (".tran", ".dc", ".op", ".ac", ".noise", ".end")


SCALES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
          ("k", 1e3), ("g", 1e9), ("t", 1e12))


def spice_number(text):
    """A number as ngspice reads it, with its scale letters (2m, 0.25p, 1meg)."""
    lowered = text.lower()
    for suffix, scale in SCALES:
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * scale
    return float(lowered)


def no_operating_point(error):
    """True when a failed run stopped for want of an operating point and for nothing else."""
    message = str(error).lower()
    return any(words in message for words in NO_OPERATING_POINT)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class RunFolder:
    """A bench folder for lanebase.run_from_power_up: each deck runs in its own subfolder."""

    def __init__(self, run_dir, header):
        self.dir = pathlib.Path(run_dir).resolve()
        self.header = pathlib.Path(header).resolve()
        self.cpu = {}

    def run(self, name, text):
        folder = self.dir / name
        prepare(folder, header=self.header)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        before = children_cpu()
        try:
            log, _ = run_ngspice(deck, folder)
        finally:
            # failed attempts are paid for too
            self.cpu[name] = self.cpu.get(name, 0.0) + children_cpu() - before
        return folder, log


def _shifted(spec, start):
    """A source value with its waveform moved later by start; a DC value is kept."""
    lowered = spec.lower()
    if lowered.startswith("pulse"):
        inner = spec[spec.index("(") + 1:spec.rindex(")")].split()
        if len(inner) < 3:
            raise ValueError(f"pulse without a delay: {spec}")
        inner[2] = repr(spice_number(inner[2]) + start)
        return "pulse(" + " ".join(inner) + ")"
    if lowered.startswith("pwl"):
        if "td=" in lowered:
            raise ValueError(f"pwl with its own delay: {spec}")
        return f"{spec} td={start!r}"
    if lowered.startswith(("sin", "exp", "sffm", "am", "trnoise", "trrandom")):
        raise ValueError(f"no time shift for {spec}")
    return spec


def power_up_text(text, start, sweep=None):
    """A Newton-started deck rewritten for lanebase.run_from_power_up.

    Supplies and current sources ramp from zero over {ramp}; every other ground-referred
    voltage source is scaled by v(vcc) / vcc, so that bench levels near vcc follow the ramp
    and are exact once it ends; waveforms start at `start`. The analysis lines and the
    control section go, and {control} takes the control section's place. sweep, as
    (source name, waveform), replaces a swept DC source by a waveform such as a slow ramp.
    """
    lines = []
    control = False
    for line in text.splitlines():
        words = line.split()
        lowered = line.strip().lower()
        if lowered == ".control":
            control = True
            lines += [".control", "{control}", ".endc"]
            continue
        if control:
            control = lowered != ".endc"
            continue
        if words and words[0].lower() in ANALYSES:
            continue
        if not words or words[0][0].lower() not in "vi" or words[0].startswith("*"):
            lines.append(line)
            continue
        name, plus, minus = words[0], words[1], words[2]
        spec = " ".join(words[3:])
        if sweep is not None and name.lower() == sweep[0].lower():
            spec = sweep[1]
        if name[0].lower() == "i":
            if spec.lower().startswith(("pulse", "pwl", "sin")):
                raise ValueError(f"current source with a waveform: {line}")
            lines.append(f"{name} {plus} {minus} pwl(0 0 {{ramp}} {spec})")
        elif minus == "0" and plus.lower() in SUPPLY_NODES:
            lines.append(f"{name} {plus} 0 pwl(0 0 {{ramp}} {spec})")
        elif minus == "0":
            lines.append(f"{name} {plus}_held 0 {_shifted(spec, start)}")
            lines.append(f"b{name} {plus} 0 v=v({plus}_held)*v(vcc)/{{vcc}}")
        else:
            lines.append(f"{name} {plus} {minus} {_shifted(spec, start)}")
    if "{control}" not in lines:
        raise ValueError("deck without a control section")
    return "\n".join(lines) + "\n.end\n"


def from_power_up(run_dir, header, name, text, stop, pace=None, vectors="all", before_write="",
                  sweep=None, paced=None):
    """Run a Newton-started transient deck from a power-up instead; returns its vectors on
    the deck's own time axis (from its time zero) and the CPU seconds of every attempt.

    pace is the deck's largest step, kept after the power-up by breakpoints, and paced the
    frequencies of lanebase's sine pacing after the power-up; sweep goes to power_up_text.
    """
    import lanebase
    folder = RunFolder(run_dir, header)
    start = lanebase.SETTLE_TIME
    data = lanebase.run_from_power_up(folder, name, power_up_text(text, start, sweep), stop=start + stop,
                                      vectors=vectors, before_write=before_write, pace=pace, paced=paced)
    time = data["time"] - start
    # keep the last point at or before the deck's time zero
    first = max(int(np.searchsorted(time, 0.0, side="right")) - 1, 0)
    result = {key: values[first:] for key, values in data.items()}
    result["time"] = time[first:]
    return result, folder.cpu.get(name, 0.0)


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="run a plain bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--include", action="append", default=[], help="another file to include")
    args = parser.parse_args()
    log, cpu = simulate(args.deck, args.corner, args.dir, args.include)
    print(log)
    print(f"cpu_seconds = {cpu:.1f}")
