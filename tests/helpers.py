# ======================================================================
# helpers.py  shared pieces of the command tests
# ======================================================================
from sorrel.cli import main


def fails_in_one_line(capsys, argv):
    assert main(argv) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith("sorrel: error: ")
    return err


def fake_tool(folder, name, script):
    """A shell script standing in for a tool, in a folder put first on PATH."""
    folder.mkdir(exist_ok=True)
    program = folder / name
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return folder
