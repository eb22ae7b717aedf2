import sys

from pinch_check.cli import main

sys.exit(main())
