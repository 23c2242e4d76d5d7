"""Command line runner for tests"""

from rutile.cli import main


def run(capsys, *argv):
    """Run a rutile command in this process and return its status and printed text."""
    code = main(list(argv))
    out, err = capsys.readouterr()
    print(out + err)
    return code, out + err
