from pathlib import Path

__version__ = "0.1.0"

# the package is installed in place, so the project's cells, views and configuration lie beside it
ROOT = Path(__file__).resolve().parent.parent
