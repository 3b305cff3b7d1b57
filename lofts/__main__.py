import sys

from lofts.cli import main

sys.exit(main())
