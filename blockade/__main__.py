import sys

from blockade.cli import main

sys.exit(main())
