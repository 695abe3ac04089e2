"""ngspice runs for the block measurements and the loop bench: batch decks and interactive sessions."""

import re
import subprocess
import time
from pathlib import Path

import numpy as np

# ngspice's own error lines. Its warnings (gmin stepping, a singular matrix that the transient
# operating point then resolves) and any other line that merely contains the word "error" pass.
ERROR_LINES = [re.compile(pattern) for pattern in (
    r"^\s*Error\b",
    r"^\s*ERROR\b",
    r"^\s*Fatal\b",
    r"Timestep too small",
    r"simulation\(s\) aborted",
    r"interrupted due to error",
    r"could not find a valid modelname",
    r"is not a valid .* instance line, ignored",
    r"vector \S+ is not available",
)]


class SimulationFailed(Exception):
    pass


def log_errors(text):
    """ngspice's error lines in a log, in order."""
    return [line.strip() for line in text.splitlines() if any(pattern.search(line) for pattern in ERROR_LINES)]


def run(folder, name, text):
    """Run one deck in batch mode in folder; return its log, or raise SimulationFailed."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = log_errors(log)
    if done.returncode != 0 or errors:
        raise SimulationFailed(f"ngspice failed in {name} (exit {done.returncode}): {errors[:2]}; see {folder / name}.log")
    print(f"# run {name}: {time.monotonic() - started:.1f} s")
    return log


def printed(log, name):
    """The value of `name = number` as ngspice prints it; missing or unparsed is a failure."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, flags=re.MULTILINE)
    if not found:
        raise SimulationFailed(f"ngspice printed no value for {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationFailed(f"ngspice printed {name} = {found[-1]!r}, not a number") from None


class Session:
    """An interactive ngspice (pipe mode) in its own folder: a transient stopped, changed and resumed.

    Each command's output is read up to a marker echoed after it, and checked for error lines.
    """

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.name = name
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.started = time.monotonic()
        self.command(f"source {name}.sp")

    def command(self, text):
        """Send lines; return what ngspice printed for them."""
        self.count += 1
        marker = f"@@{self.name}-{self.count}@@"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SimulationFailed(f"ngspice stopped in {self.name} during: {text.splitlines()[0]}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        errors = log_errors(output)
        if errors:
            self.close()
            raise SimulationFailed(f"ngspice failed in {self.name}: {errors[:2]}; see {self.log.name}")
        return output

    def value(self, expression):
        """One number that ngspice prints for an expression."""
        output = self.command(f"print {expression}")
        found = re.findall(rf"^{re.escape(expression)}\s*=\s*(\S+)\s*$", output, flags=re.MULTILINE)
        if not found:
            raise SimulationFailed(f"{self.name}: no value printed for {expression}")
        return float(found[-1])

    def until(self, condition, limit):
        """Resume the transient until condition holds or time passes limit; True if the condition stopped it."""
        self.command(f"delete all\nstop when {condition}\nstop when time > {limit:.6e}\nresume")
        return self.value("time[length(time)-1]") < limit

    def vectors(self, names, first=0):
        """The named vectors and the time, from point first to the last point so far, and the point count."""
        count = int(self.value("length(time)"))
        if count - first < 2:
            raise SimulationFailed(f"{self.name}: {count - first} points after point {first}")
        path = self.folder / f"{self.name}_vectors.txt"
        self.command(f"wrdata {path.name} " + " ".join(names))
        data = np.loadtxt(path, ndmin=2)
        if data.shape != (count, 2 * len(names)):
            raise SimulationFailed(f"{self.name}: {path.name} holds {data.shape}, expected {(count, 2 * len(names))}")
        return data[first:, 0], {name: data[first:, 2 * k + 1] for k, name in enumerate(names)}, count

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()
        print(f"# session {self.name}: {time.monotonic() - self.started:.1f} s")


def read_raw(path):
    """An ngspice ASCII raw file of one real plot: its name and a dict of vectors.

    Values may be NaN: the kit's flicker model gives NaN for a device at zero current, in that
    device's flicker vector alone, so each caller checks the vectors it uses.
    """
    lines = Path(path).read_text().splitlines()
    header = {}
    k = 0
    while k < len(lines) and lines[k].strip() != "Variables:":
        if ":" in lines[k]:
            key, _, value = lines[k].partition(":")
            header[key.strip()] = value.strip()
        k += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise SimulationFailed(f"{path}: no variable or point count in the header") from None
    if header.get("Flags") != "real":
        raise SimulationFailed(f"{path}: flags {header.get('Flags')!r}, expected a real plot")
    names = [line.split()[1] for line in lines[k + 1:k + 1 + count]]
    if len(names) != count or lines[k + 1 + count].strip() != "Values:":
        raise SimulationFailed(f"{path}: {len(names)} variables listed, {count} declared")
    numbers = " ".join(lines[k + 2 + count:]).split()
    if len(numbers) != points * (count + 1):
        raise SimulationFailed(f"{path}: {len(numbers)} numbers, expected {points * (count + 1)}")
    try:
        values = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise SimulationFailed(f"{path}: non-numeric values") from None
    if not np.array_equal(values[:, 0], np.arange(points)):
        raise SimulationFailed(f"{path}: point indices out of order")
    return header.get("Plotname", ""), {name: values[:, j + 1] for j, name in enumerate(names)}
