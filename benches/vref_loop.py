import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arraysizer.bench import vref_loop  # noqa: E402

if __name__ == "__main__":
    sys.exit(vref_loop.main())
