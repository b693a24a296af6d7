import sys
from pathlib import Path

# Put the checkout ahead of any installed copy, so plain pytest from any folder tests this tree
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
