import sys
from pathlib import Path

# import walphase from this checkout, wherever pytest is started
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
