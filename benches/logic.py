"""Mode logic bench: the self-checking and reset testbenches of tm_decode under Icarus."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront.logic import parse_summary  # noqa: E402

RTL = ROOT / "rtl" / "tm_decode.sv"
VECTORS = ROOT / "tests" / "cases" / "tm_decode_vectors.txt"

# top module and how many checks it must make: every code of the two pins, then
# power-up and the release from 01 and from 10
BENCHES = (
    ("tm_decode_tb", 4),
    ("tm_decode_reset_tb", 3),
)


def fail(message):
    print(f"logic: error: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder, what):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:])
        sys.stderr.write(result.stderr[-4000:])
        fail(f"{what} failed with exit code {result.returncode}")
    return result.stdout


def main():
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    for name, path in tools.items():
        if path is None:
            fail(f"{name} not found on PATH (Debian package iverilog)")
    for path in (RTL, VECTORS):
        if not path.is_file():
            fail(f"{path.relative_to(ROOT)} is missing")

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")) / "logic"
    folder.mkdir(parents=True, exist_ok=True)

    total = 0
    notes = []
    for top, expected in BENCHES:
        source = ROOT / "benches" / "logic" / f"{top}.sv"
        image = folder / f"{top}.vvp"
        run([tools["iverilog"], "-g2012", "-s", top, "-o", str(image), str(source), str(RTL)],
            folder, f"iverilog on {top}")
        output = run([tools["vvp"], "-n", str(image), f"+vectors={VECTORS}"], folder, f"vvp on {top}")
        (folder / f"{top}.log").write_text(output)

        try:
            result = parse_summary(output, expected, top)
        except ValueError as error:
            fail(str(error))
        total += result.failures
        notes.append(f"note: {top} checked {result.checked}, {result.failures} failed")
        notes += [f"note: {top}: {line}" for line in result.failure_lines]

    print(f"failures = {total}")
    print("\n".join(notes))


if __name__ == "__main__":
    main()
