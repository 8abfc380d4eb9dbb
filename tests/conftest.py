import sys
from pathlib import Path

# the package and the test helpers import from the checkout, not from an install
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
