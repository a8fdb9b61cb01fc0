import os
import sys

MODEL = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROOT = os.path.dirname(MODEL)
CASES = os.path.join(ROOT, "tests", "cases")

if MODEL not in sys.path:
    sys.path.insert(0, MODEL)


def case(name):
    return os.path.join(CASES, name)
