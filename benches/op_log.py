"""Whether the operating point in run.log converged without ngspice's fall-backs."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from armfast.report import emit  # noqa: E402

# ngspice writes these to stderr once gmin stepping and then source stepping have given up and it
# falls back to a transient operating point. A failed gmin stepping that source stepping then
# completes is a converged operating point.
FALLBACKS = ("Transient op started", "source stepping failed")

# Lines that ngspice starts with when a command or the analysis itself failed.
ERROR = re.compile(r"^\s*(error\b|fatal\b|.*simulation\(s\) aborted)", re.IGNORECASE)

# The deck echoes both outputs after op, so a run that got that far leaves both.
FIGURE = re.compile(r"^\s*(vout_v|vout2_v)\s*=\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$")


class LogError(Exception):
    pass


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path} is missing")
    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError as error:
        raise LogError(f"{path} is not text: {error}") from error
    if not text.strip():
        raise LogError(f"{path} is empty")
    return text


def findings(text):
    """The fall-back messages and error lines of one log, in order."""
    seen = []
    for line in text.splitlines():
        seen += [message for message in FALLBACKS if message.lower() in line.lower()]
        if ERROR.match(line):
            seen.append(line.strip())
    return seen


def converged(text):
    """1 for a clean operating point, else 0 with what was seen.

    A log that holds neither a fall-back nor both printed outputs is not a run of the
    bench, and raises LogError.
    """
    seen = findings(text)
    if seen:
        return 0, seen
    names = {match.group(1) for match in map(FIGURE.match, text.splitlines()) if match}
    if names != {"vout_v", "vout2_v"}:
        raise LogError("the log holds neither a fall-back message nor both output figures")
    return 1, []


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        value, seen = converged(read_log(path))
    except LogError as error:
        sys.exit(f"op_log: {error}")
    for message in seen:
        print(f"op_log: run.log holds '{message}'")
    emit("converged", value)


if __name__ == "__main__":
    main()
