from ceripple.cli import main

raise SystemExit(main())
