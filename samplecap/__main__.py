import sys

from samplecap.cli import main

sys.exit(main())
