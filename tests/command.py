# Command runner for the tests
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def sawband(*arguments, env=None):
    """Run the command as the sign-off does and give (exit code, stdout, stderr)."""
    done = subprocess.run([sys.executable, "-m", "sawband", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=env)
    print(f"sawband {' '.join(arguments)}: exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done.returncode, done.stdout, done.stderr
