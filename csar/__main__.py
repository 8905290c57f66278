import sys

from csar.cli import main

sys.exit(main())
