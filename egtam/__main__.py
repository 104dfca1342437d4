import sys

from egtam.cli import main

sys.exit(main(sys.argv[1:]))
