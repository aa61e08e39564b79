# Characterisation entry point

import sys

from vigillatch.characterise.run import main

sys.exit(main())
