import sys

from prasize.cli import main

sys.exit(main())
