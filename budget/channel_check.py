#!/usr/bin/env python3
"""Pulse response of channel/channel.sp in an ngspice transient against the inverse FFT of its own AC run."""
import argparse
import pathlib
import subprocess

import numpy as np

import transmitter

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "channel.sp"

STEP = 1e-12
POINTS = 32768
AC_TOP = 150e9
START = 100e-12
TAIL = 4e-9
VCT = 2.15
TOLERANCE = 0.02


def _receiver(ref="0"):
    return "\n".join([
        f"crxp rxp {ref} 150f",
        f"crxn rxn {ref} 150f",
        "rrxp rxp vct 50",
        "rrxn rxn vct 50",
        f"vct vct {ref} {VCT}",
    ])


def _line_delay():
    for line in CHANNEL.read_text().splitlines():
        if line.startswith(".subckt channel"):
            return float(line.split("delay=")[1].split()[0])
    raise RuntimeError(f"no delay parameter on the .subckt line of {CHANNEL}")


def decks(run_dir):
    """Write the transient and AC decks; returns their paths and the transient stop time."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    stop = START + _line_delay() + TAIL
    source = transmitter.netlist(transmitter.pulse_levels(), START)
    common = f".include {CHANNEL}\nxch txp txn rxp rxn 0 channel\n{_receiver()}\n"
    transient = run_dir / "pulse_tran.sp"
    transient.write_text(
        "* channel pulse response, transient\n" + source + common
        + f".tran {STEP:g} {stop:g} 0 {STEP / 2:g}\n"
        + ".control\nset num_threads=1\nrun\nset wr_singlescale\n"
        + "wrdata pulse_tran.txt v(rxp,rxn)\n.endc\n.end\n")
    df = 1 / (STEP * POINTS)
    count = int(AC_TOP / df)
    ac = run_dir / "pulse_ac.sp"
    ac.write_text(
        "* channel transfer, AC\n"
        "vtxp tx_emfp vct dc 0 ac 0.5\nvtxn tx_emfn vct dc 0 ac 0.5 180\n"
        "rtxp tx_emfp txp 50\nrtxn tx_emfn txn 50\nctxp txp 0 200f\nctxn txn 0 200f\n"
        + common
        + f".ac lin {count} {df:.9g} {count * df:.9g}\n"
        + ".control\nset num_threads=1\nrun\nset wr_singlescale\n"
        + "wrdata pulse_ac.txt v(rxp,rxn)\n.endc\n.end\n")
    return transient, ac, stop


def _ngspice(deck):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (deck.parent / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0 or any(line.lower().startswith(("error", "fatal"))
                                     for line in log.splitlines()):
        raise RuntimeError(f"ngspice failed on {deck}")


def _table(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 10:
        raise RuntimeError(f"{path} does not hold the expected {columns} columns")
    return data


def predicted_pulse(freq, response, time):
    """Inverse FFT of the AC transfer times the spectrum of the transmitter's EMF pulse."""
    grid = np.arange(POINTS) * STEP
    emf = 2 * transmitter.emf_waveform(transmitter.pulse_levels(), START, grid)
    spectrum = np.fft.rfft(emf)
    bins = np.fft.rfftfreq(POINTS, STEP)
    transfer = np.zeros(len(bins), dtype=complex)
    index = np.rint(freq / bins[1]).astype(int)
    if np.any(np.abs(freq - bins[index]) > 1e-3 * bins[1]):
        raise RuntimeError("AC points are not on the FFT grid")
    transfer[index] = response
    transfer[0] = response[0].real
    pulse = np.fft.irfft(spectrum * transfer, POINTS)
    return np.interp(time, grid, pulse)


def run(run_dir):
    """Run both decks and write the comparison to run_dir/channel_check.npz."""
    run_dir = pathlib.Path(run_dir)
    transient_deck, ac_deck, stop = decks(run_dir)
    for output in ("pulse_tran.txt", "pulse_ac.txt"):
        (run_dir / output).unlink(missing_ok=True)
    _ngspice(transient_deck)
    _ngspice(ac_deck)
    tran = _table(run_dir / "pulse_tran.txt", 2)
    ac = _table(run_dir / "pulse_ac.txt", 3)
    time = np.arange(0, stop, STEP)
    simulated = np.interp(time, tran[:, 0], tran[:, 1])
    predicted = predicted_pulse(ac[:, 0], ac[:, 1] + 1j * ac[:, 2], time)
    target = run_dir / "channel_check.npz"
    np.savez(target, time=time, simulated=simulated, predicted=predicted,
             freq=ac[:, 0], response=ac[:, 1] + 1j * ac[:, 2])
    return target


def compare(path):
    """Peak, peak time and worst difference of the two pulses; raises on a missing or bad file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run `make channel_check` first")
    data = np.load(path)
    time, simulated, predicted = data["time"], data["simulated"], data["predicted"]
    if len(time) < 100 or not (len(time) == len(simulated) == len(predicted)):
        raise ValueError(f"{path} holds no usable pulse")
    if not np.all(np.isfinite(simulated)) or not np.all(np.isfinite(predicted)):
        raise ValueError(f"{path} holds non-finite samples")
    peak = simulated.max()
    if peak <= 0:
        raise ValueError(f"{path}: the simulated pulse never rises")
    return {
        "peak_v": float(peak),
        "peak_time_s": float(time[np.argmax(simulated)]),
        "predicted_peak_v": float(predicted.max()),
        "predicted_peak_time_s": float(time[np.argmax(predicted)]),
        "worst_error": float(np.max(np.abs(simulated - predicted)) / peak),
    }


def main():
    parser = argparse.ArgumentParser(description="check the channel's pulse against its S21")
    parser.add_argument("--dir", default=str(ROOT / "build" / "budget" / "channel_check"))
    args = parser.parse_args()
    result = compare(run(args.dir))
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    if result["worst_error"] > TOLERANCE:
        raise SystemExit(f"pulse and FFT of S21 differ by {result['worst_error']:.3%} of the peak")


if __name__ == "__main__":
    main()
