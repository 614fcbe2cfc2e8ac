import sys
from pathlib import Path

root = Path(__file__).parent
for folder in ("benches", "model", "flow"):
    sys.path.insert(0, str(root / folder))
