#!/usr/bin/env python3
"""Writes the raw-file test cases from tiny.cir with ngspice, into a folder that the tests give."""

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
DECK = HERE / "tiny.cir"


def run_deck(workdir: Path):
    shutil.copy(DECK, workdir / DECK.name)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=workdir,
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {DECK.name}:\n{result.stdout}\n{result.stderr}")
    for name in ("tiny_binary.raw", "tiny_ascii.raw"):
        if not (workdir / name).is_file():
            raise RuntimeError(f"ngspice wrote no {name}")


def write_cases(out: Path):
    out = Path(out)
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        run_deck(scratch)
        binary = (scratch / "tiny_binary.raw").read_bytes()
        ascii_text = (scratch / "tiny_ascii.raw").read_text()

    (out / "tiny_binary.raw").write_bytes(binary)
    (out / "tiny_ascii.raw").write_text(ascii_text)

    # cut inside the data and inside the header
    data_start = binary.index(b"Binary:\n") + len(b"Binary:\n")
    (out / "tiny_cut_data.raw").write_bytes(binary[: data_start + 1000])
    (out / "tiny_cut_header.raw").write_bytes(binary[: binary.index(b"Variables:\n") + 20])

    # an unreadable point count and an unreadable value
    header = binary[:data_start].decode("ascii")
    points_line = next(line for line in header.splitlines() if line.startswith("No. Points:"))
    count = points_line.split(":")[1].strip()
    bad = header.replace(points_line, f"No. Points: {count[0]}x{count[1:]}", 1)
    (out / "tiny_bad_header.raw").write_bytes(bad.encode("ascii") + binary[data_start:])

    lines = ascii_text.splitlines(keepends=True)
    point = next(i for i, line in enumerate(lines) if line.startswith(" 3\t"))
    lines[point + 2] = lines[point + 2].replace("e", "q", 1)
    (out / "tiny_bad_number.raw").write_text("".join(lines))


def main():
    write_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
