from bridgesizer.cli import main

raise SystemExit(main())
