"""Running ngspice in batch mode and reading what it writes."""

import re
import subprocess
import threading
from pathlib import Path

import numpy as np

# ngspice keeps exit code 0 for most failures inside a .control block, so
# we also look for these lines in stdout and stderr. Printing a missing
# vector gives only a checkvalid warning, which we treat as an error too.
_ERROR_MARKERS = (
    re.compile(r"^\s*error\s*(:|on line)", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"vector \S+ is not available", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
)

_NUMBER = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)"
_PRINT_LINE = re.compile(
    rf"^\s*(?P<name>[^\s=]+)\s*=\s*(?P<real>{_NUMBER})(?:\s*,\s*(?P<imag>{_NUMBER}))?"
    rf"(?:\s+\w+=\s*{_NUMBER})*\s*$",
    re.IGNORECASE,
)


# Running

def error_lines(text):
    """Lines of ngspice output that carry one of the error markers."""
    return [
        line for line in text.splitlines() if any(marker.search(line) for marker in _ERROR_MARKERS)
    ]


def run_ngspice(deck_path, cwd, *, timeout=None):
    """Run ngspice -b on a deck in cwd and return its stdout.

    ngspice reads .spiceinit from cwd, which is where the run folder should
    set num_threads=1.
    """
    command = ["ngspice", "-b", str(deck_path)]
    try:
        result = subprocess.run(
            command,
            cwd=cwd,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            errors="replace",
            timeout=timeout,
        )
    except FileNotFoundError as error:
        raise RuntimeError(f"cannot start ngspice in {cwd}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"ngspice ran past {timeout} s on {deck_path}") from error

    _check(deck_path, result.returncode, result.stdout, result.stderr)
    return result.stdout


def _check(deck_path, returncode, stdout, stderr):
    if returncode != 0:
        tail = "\n".join((stderr or stdout).splitlines()[-10:])
        raise RuntimeError(f"ngspice exited with {returncode} on {deck_path}:\n{tail}")
    errors = error_lines(stdout) + error_lines(stderr)
    if errors:
        raise RuntimeError(f"ngspice reported errors on {deck_path}:\n" + "\n".join(errors))


def run_ngspice_until_fallback(deck_path, cwd):
    """Run ngspice -b on a deck in cwd, and stop it where it falls back to a transient.

    Returns stdout, stderr and whether it fell back. A run that fell back is stopped
    at the note that starts the transient, so its stdout and stderr end there and
    are not checked for errors; the caller sets its results aside.
    """
    try:
        process = subprocess.Popen(
            ["ngspice", "-b", str(deck_path)],
            cwd=cwd,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.PIPE,
            text=True,
            errors="replace",
        )
    except FileNotFoundError as error:
        raise RuntimeError(f"cannot start ngspice in {cwd}: {error}") from error
    stdout = []
    reader = threading.Thread(target=lambda: stdout.append(process.stdout.read()))
    reader.start()
    stderr = []
    fallback = False
    for line in process.stderr:
        stderr.append(line)
        if fell_back(line):
            fallback = True
            process.kill()
            break
    process.wait()
    reader.join()
    process.stdout.close()
    process.stderr.close()
    stdout, stderr = "".join(stdout), "".join(stderr)
    if not fallback:
        _check(deck_path, process.returncode, stdout, stderr)
    return stdout, stderr, fallback


# Where Newton, and gmin and source stepping if they are on, find no operating point,
# ngspice runs a transient from zero instead and writes this note to stderr. Its end is
# taken as the operating point whether or not the circuit settled.
_FALLBACK_NOTE = re.compile(r"^\s*Note: Transient op started", re.MULTILINE)


def fell_back(notes):
    """Whether ngspice took an operating point from its transient fallback."""
    return bool(_FALLBACK_NOTE.search(notes))


# Reading

def read_wrdata(path, ncols=None, vectors=None):
    """Read a wrdata file into a dict of arrays.

    Decks should "set wr_singlescale" and "set wr_vecnames" before wrdata,
    so that one scale column comes first and one header line names every
    column. A complex vector fills two adjacent columns under the same name
    (real, then imaginary) and comes back as a complex array. Without
    wr_singlescale the scale column is repeated before each vector, and the
    copies must agree. ncols checks the column count and vectors lists
    names that must be present.

    Names are split on whitespace, so write expressions through let to give
    them names without spaces (wrdata names "v(a) - v(b)" as written).
    """
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")

    # Header
    names = lines[0].split()
    if all(_is_number(field) for field in names):
        raise ValueError(f"{path}: no header line, so write it with 'set wr_vecnames'")
    if ncols is not None and len(names) != ncols:
        raise ValueError(f"{path}: {len(names)} columns, expected {ncols}")

    # Rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(
                f"{path} line {number}: {len(fields)} fields where the header names {len(names)}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            message = f"{path} line {number}: not a row of numbers: {line.strip()!r}"
            raise ValueError(message) from None
    if not rows:
        raise ValueError(f"{path}: header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds NaN or infinity")

    # Columns to vectors
    result = {}
    column = 0
    while column < len(names):
        name = names[column]
        pair = column + 1 < len(names) and names[column + 1] == name
        if pair and column + 2 < len(names) and names[column + 2] == name:
            raise ValueError(f"{path}: {name} fills more than two adjacent columns")
        if pair:
            values = data[:, column] + 1j * data[:, column + 1]
        else:
            values = data[:, column]
        if name in result and not np.array_equal(result[name], values):
            raise ValueError(f"{path}: {name} appears twice with different values")
        result.setdefault(name, values)
        column += 2 if pair else 1

    if isinstance(vectors, str):
        vectors = [vectors]
    missing = [name for name in (vectors or ()) if name not in result]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)} (has {', '.join(result)})")
    return result


def read_transient(path, vectors):
    """A wrdata file of a transient, as read_wrdata gives it, with time checked.

    Every vector must be present and real, and time must rise strictly.
    """
    waves = read_wrdata(path, vectors=["time", *vectors])
    if any(np.iscomplexobj(waves[name]) for name in ["time", *vectors]):
        raise ValueError(f"{path}: a transient holds no complex vectors")
    if np.any(np.diff(waves["time"]) <= 0):
        raise ValueError(f"{path}: time is not strictly increasing")
    return waves


def read_named_values(path, names):
    """Values from a file of 'name value' lines, as a dict; every name must appear once."""
    text = Path(path).read_text()
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in names:
            raise ValueError(f"{path} line {number}: expected 'name value', got {line.strip()!r}")
        name, word = fields
        if name in values:
            raise ValueError(f"{path}: {name} appears twice")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path} line {number}: {word!r} is not a number") from None
        if not np.isfinite(value):
            raise ValueError(f"{path}: {name} is {word}")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


def read_prints(text):
    """Values from 'name = number' lines of print, echo and .meas output.

    A complex print (re,im) gives a complex value. Trailing .meas fields
    such as at=, targ= and trig= are dropped.
    """
    values = {}
    for line in text.splitlines():
        match = _PRINT_LINE.match(line)
        if not match:
            continue
        name = match["name"]
        value = float(match["real"])
        if match["imag"] is not None:
            value = complex(value, float(match["imag"]))
        if not np.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
        if name in values and values[name] != value:
            raise ValueError(f"{name} printed twice, as {values[name]} and {value}")
        values[name] = value
    return values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
