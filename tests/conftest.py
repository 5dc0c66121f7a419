import sys
from pathlib import Path

# the package is used in place, not installed
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
