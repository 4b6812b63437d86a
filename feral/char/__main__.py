import sys

from feral.char.run import main

sys.exit(main())
