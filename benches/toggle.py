import os
import sys

sys.path.insert(0, os.getcwd())

from huitile import toggle  # noqa: E402

try:
    toggle.main()
except RuntimeError as error:
    sys.exit(f"toggle: {error}")
