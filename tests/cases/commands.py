# ============================================================================
# commands.py  running a post-processor as signoff does
# ============================================================================
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).parent.parent.parent


def post_command(bench, *paths):
    """Run python3 -m measure.BENCH on tables or folders."""
    return subprocess.run([sys.executable, "-m", f"measure.{bench}", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True)
