import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
for folder in ("bench", "model", "views"):
    sys.path.insert(0, str(root / folder))
