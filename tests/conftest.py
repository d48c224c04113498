import os
import subprocess
import sys

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def pytest_sessionstart(session):
    # the records are written fresh from their generator, never committed
    subprocess.run([sys.executable, os.path.join(CASES, "make_cases.py")], check=True)
