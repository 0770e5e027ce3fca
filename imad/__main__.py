from imad.cli import main

raise SystemExit(main())
