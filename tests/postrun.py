# =============================================================================
# postrun.py   runs a testbench's post script for the measurement tests
# =============================================================================
import subprocess
import sys
from pathlib import Path

POST = Path(__file__).resolve().parents[1] / "benches" / "post.py"


def run_post(bench, directory):
    """Run the post of bench on a run folder; returns the result and its figures."""
    result = subprocess.run([sys.executable, str(POST), bench, "--dir", str(directory)],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return result, figures
