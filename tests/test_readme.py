# ---------------------------------------------------------------------------
# test_readme.py   the README's first command as written
# ---------------------------------------------------------------------------

import re
import shlex
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"


def first_command():
    """The first line of the README's first shell code block."""
    blocks = re.findall(r"^```(?:sh|bash|shell)\n(.*?)^```", README.read_text(), re.MULTILINE | re.DOTALL)
    assert blocks, "the README holds no shell code block"
    lines = [line.strip() for line in blocks[0].splitlines() if line.strip()]
    assert lines, "the README's first shell code block is empty"
    return lines[0]


def test_first_command_prints_a_code():
    command = first_command()
    result = subprocess.run(command, shell=True, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"{command}\n{output}"

    codes = re.findall(r"^code\s+(\d+)\b", result.stdout, re.MULTILINE)
    assert len(codes) == 1, f"{command}\n{output}"
    assert 0 <= int(codes[0]) <= 4095

    # A temperature on the command line must reach the conversion.
    settings = dict(word.split("=", 1) for word in shlex.split(command) if re.fullmatch(r"[A-Z_]+=\S+", word))
    if "TEMPERATURE" in settings:
        printed = re.search(r"^temp_c\s+(\S+)", result.stdout, re.MULTILINE)
        assert printed and float(printed.group(1)) == float(settings["TEMPERATURE"]), output
