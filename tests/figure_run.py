import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = (\S+)")


class Run:
    """What one post script printed: its figures, notes, stderr and exit code."""

    def __init__(self, process):
        self.code = process.returncode
        self.stderr = process.stderr
        self.values = {}
        self.notes = []
        for line in process.stdout.splitlines():
            if line.startswith("note:"):
                self.notes.append(line)
                continue
            match = FIGURE_LINE.fullmatch(line)
            assert match, f"stray line on stdout: {line!r}"
            assert match.group(1) not in self.values, f"{match.group(1)} printed twice"
            self.values[match.group(1)] = float(match.group(2))

    def no_value(self):
        return self.code == 0 and not self.values and any("no value" in note for note in self.notes)


def run_tool(tool, *args, folder=None, nominal=None, env=None, result=Run):
    """Run a post script as signoff does, without the caller's SIGNOFF_ variables."""
    command = [sys.executable, str(tool), *args]
    if folder is not None:
        command += ["--dir", str(folder)]
    if nominal is not None:
        command += ["--nominal", str(nominal)]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    process = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                             text=True, timeout=60)
    return result(process)
