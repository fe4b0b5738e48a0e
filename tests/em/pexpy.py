"""The electromigration tests run under the Python of .venv-pex (klayout.db, numpy, scipy), as
the check does: a test started under another Python starts itself again under that one."""
import os
import sys

TOP = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
VPY = os.path.join(TOP, ".venv-pex", "bin", "python")


def reexec():
    """Run the calling script again under .venv-pex/bin/python, unless it already is (a missing
    venv is a failure, never a skip)."""
    if os.path.realpath(sys.executable) == os.path.realpath(VPY):
        return
    if not os.path.exists(VPY):
        print("FAIL no %s (make builds it)" % VPY)
        sys.exit(1)
    os.execv(VPY, [VPY] + sys.argv)
