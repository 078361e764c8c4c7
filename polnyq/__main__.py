import sys

from polnyq.cli import main

sys.exit(main())
