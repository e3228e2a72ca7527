# Tools that the Verilog and synthesis tests run

import shutil
import subprocess

import pytest


def need(*tools):
    """Fail, never skip, when a tool is missing."""
    for tool in tools:
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH, and this test needs it")


def run(command, cwd=None, timeout=300):
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=cwd)
    assert result.returncode == 0, (f"{' '.join(map(str, command))} exited {result.returncode}:\n"
                                    f"{result.stdout[-3000:]}\n{result.stderr}")
    return result.stdout
