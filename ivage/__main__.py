from ivage.cli import main

raise SystemExit(main())
