"""One batch run of ngspice for the command benches.

The deck and its log stay in the run folder as NAME.sp and NAME.log. A run that exits non-zero, or
whose log holds one of the bench's failure phrases (or, where asked, a line that starts with
"error"), raises the bench's own error, so that a run that did not do its job gives no figure.
"""

import subprocess
from pathlib import Path


def run(deck, directory, name, error, failures, error_lines=True):
    path = Path(directory) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(directory) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise error(f"ngspice {name} exited with {result.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if (error_lines and lowered.startswith("error")) or any(phrase in lowered for phrase in failures):
            raise error(f"ngspice {name}: {line.strip()}")
    return log
