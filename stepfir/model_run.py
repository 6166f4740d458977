# ----------------------------------------------------------------------
# model_run.py   build and run the real-number model
# ----------------------------------------------------------------------

import fcntl
import hashlib
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from stepfir import FS, LOAD_OHM, dsm, measure
from stepfir.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/stepfir_model.sv", ROOT / "model/stepfir_model_tb.sv"]
# binaries shared by the corners, the planted faults and the tests
CACHE = ROOT / "build/model"
STEPS = 32
HALF_BAND = 2.5e6


def build(folder, sources=SOURCES, top="stepfir_model_tb"):
    """Verilator binary of the model and a bench around it.

    One build serves every run of the same sources: the binary is kept in
    build/model under a digest of the command and of each source's name
    and text, so a changed source (a planted fault, an edit) gets a build
    of its own. Runs that start together wait on a lock for the first to
    finish. `folder` gets a note of the binary used.
    """
    if shutil.which("verilator") is None:
        raise MeasureError("verilator is not on the path")
    options = ["--binary", "--timing", "-j", "1", "--build-jobs", "1", "-O2", "-Wno-fatal",
               "--unroll-count", "1", "--top-module", top]
    digest = hashlib.sha256("\0".join(options).encode())
    for source in sources:
        source = Path(source)
        if not source.is_file():
            raise MeasureError(f"{source}: no such file")
        digest.update(b"\0" + source.name.encode() + b"\0" + source.read_bytes())
    key = digest.hexdigest()[:16]
    home = CACHE / key
    binary = home / "obj" / "model"
    CACHE.mkdir(parents=True, exist_ok=True)
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not binary.is_file():
            work = CACHE / f"{key}.{os.getpid()}"
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir()
            command = ["verilator"] + options + ["-Mdir", str(work / "obj"), "-o", "model"]
            command += [str(source) for source in sources]
            with open(work / "verilator.log", "w") as log:
                code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
            if code != 0 or not (work / "obj" / "model").is_file():
                tail = "\n".join((work / "verilator.log").read_text().splitlines()[-10:])
                shutil.rmtree(work, ignore_errors=True)
                raise MeasureError(f"verilator failed (exit {code}):\n{tail}")
            shutil.rmtree(home, ignore_errors=True)
            os.replace(work, home)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "verilator.log").write_text(f"model binary {binary}, built by verilator for {key}\n")
    return binary


def run(binary, fit, bits, folder, name, signs=(1, 1, 1), points=4, lead=0, drivers=False, crossings=False):
    """Model output over a stream, `points` means a sample after `lead` samples.

    Returns the differential output and, with `drivers`, the three
    differential driver outputs, each one row a point. With `crossings`
    the model also writes its driver-output crossings to NAME.crossings.
    """
    folder = Path(folder)
    bits = np.asarray(bits, dtype=int)
    stream = folder / f"{name}.bits"
    stream.write_text("\n".join(str(bit) for bit in bits) + "\n")
    record = folder / f"{name}.out"
    negative = "".join("1" if sign < 0 else "0" for sign in reversed(signs))
    command = [str(binary), f"+model_fit={fit}", f"+stream={stream}", f"+record={record}",
               f"+signs={negative}", f"+points={points}", f"+lead={lead}"]
    if drivers:
        command.append("+drivers")
    if crossings:
        command.append(f"+crossings={folder / f'{name}.crossings'}")
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text()
    if code != 0 or "$finish" not in text:
        tail = "\n".join(text.splitlines()[-6:])
        raise MeasureError(f"model run {name} failed (exit {code}):\n{tail}")
    values = np.loadtxt(record, ndmin=2)
    if values.shape[0] != (len(bits) - lead) * points:
        raise MeasureError(f"model run {name}: {values.shape[0]} points, expected {(len(bits) - lead) * points}")
    return values


# ----------------------------------------------------------------------
# Figures of the model's output
# ----------------------------------------------------------------------
def tone_dbm(output, frequency, points, fs=FS):
    """Power into the load at one frequency, over the whole record."""
    output = np.asarray(output, dtype=float)
    cycles = len(output) / (points * fs) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"record of {cycles:.6f} periods is not a whole number")
    time = np.arange(len(output)) / (points * fs)
    amplitude = 2 * np.mean(output * np.exp(-2j * math.pi * frequency * time))
    return measure.power_dbm(amplitude, LOAD_OHM)


def inband_sndr(output, count, points, fs=FS):
    """In-band SNDR of a circular record of `count` samples, tone as the modulator's."""
    if len(output) != count * points:
        raise MeasureError(f"record of {len(output)} points is not {count} samples")
    spectrum = np.fft.rfft(output)
    half = int(round(HALF_BAND / (fs / count)))
    return measure.inband_sndr(spectrum, dsm.tone_bin(count), count // 4, half)


def circular(bits, lead):
    """The record's tail ahead of the record, so the output is one period."""
    bits = np.asarray(bits, dtype=int)
    if not 0 <= lead <= len(bits):
        raise MeasureError("lead longer than the record")
    return np.concatenate([bits[len(bits) - lead:], bits])


def crossing_skew(drivers, points, fs=FS, least=8):
    """Worst rise-to-fall skew of the three driver outputs, clock at sample starts."""
    count = drivers.shape[0] // points
    time = (np.arange(drivers.shape[0]) + 1) / (points * fs)
    clock = np.arange(count + 1) / fs
    paths = {}
    for path in range(3):
        rising, falling = measure.crossings(time, drivers[:, path])
        paths[path] = (rising, falling)
    worst, _, skews = measure.worst_rise_fall_skew(paths, clock, 1 / fs, least)
    return worst, skews


def power_ratio_db(first, second):
    return 10 * math.log10(first / second)
