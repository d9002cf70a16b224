"""Simulation and raw-file helpers for the measurement tests."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def simulate(deck, folder, replacements=()):
    """Run one deck of tests/cases in a folder, with text replaced, and return its raw file."""
    text = (CASES / deck).read_text()
    for old, new in replacements:
        assert old in text, f"{old!r} not found in {deck}"
        text = text.replace(old, new)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)

    # keep any user .spiceinit out of the run
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = tempfile.mkdtemp(prefix="spiceinit", dir=folder)
    print(f"simulating {deck} in {folder}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}"
    raw = folder / (Path(deck).stem + ".raw")
    assert raw.exists(), f"{deck} wrote no {raw.name}"
    return raw


def measure(bench, raw, *options):
    """Run the command line on a raw file and return the result with its figures."""
    command = [sys.executable, "-m", "measure", bench, "--raw", str(raw), *map(str, options)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    result.figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unexpected output line {line!r}"
        result.figures[match.group(1)] = float(match.group(2))
    return result


def assert_fails(result, *words):
    """A failure exits non-zero with one stderr line that gives the reason."""
    assert result.returncode != 0, f"expected a failure, got figures {result.figures}"
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, f"expected one stderr line, got {result.stderr!r}"
    for word in words:
        assert word in lines[0], f"{word!r} missing from {lines[0]!r}"
    assert not result.figures, "a failed run must print no figures"


def split_plots(raw):
    """Cut a raw file into the byte blocks of its plots.

    Binary data runs straight into the next Title: line, so the blocks are found
    by the full title line, which every plot of one deck shares.
    """
    content = Path(raw).read_bytes()
    title = content[:content.index(b"\n") + 1]
    assert title.startswith(b"Title:")
    starts = [match.start() for match in re.finditer(re.escape(title), content)]
    return [content[start:end] for start, end in zip(starts, starts[1:] + [len(content)])]


def write_plots(path, blocks):
    Path(path).write_bytes(b"".join(blocks))
    return path


def rename(block, old, new):
    """Swap a vector name in a plot header, keeping the byte count."""
    header, marker, data = block.partition(b"Binary:\n")
    if not marker:
        header, marker, data = block.partition(b"Values:\n")
    assert old.encode() in header
    return header.replace(old.encode(), new.encode()) + marker + data
