# ============================================================================
# commands.py  running a post-processor as signoff does
# ============================================================================
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).parent.parent.parent


def post_command(bench, path):
    """Run python3 -m measure.BENCH on a table or folder."""
    return subprocess.run([sys.executable, "-m", f"measure.{bench}", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
