"""deltanoise command line."""

import sys

COMMANDS = {
    "extract": "deltanoise.extract",
    "thevenin": "deltanoise.thevenin",
    "sample": "deltanoise.sample",
    "predict": "deltanoise.predict",
    "report": "deltanoise.report",
    "fit": "deltanoise.surrogate",
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help", "help"):
        print("usage: deltanoise COMMAND [options]\ncommands: " + ", ".join(COMMANDS))
        return 0 if argv else 2
    name, rest = argv[0], argv[1:]
    if name not in COMMANDS:
        print(f"deltanoise: unknown command {name!r}; commands: {', '.join(COMMANDS)}", file=sys.stderr)
        return 2
    module = __import__(COMMANDS[name], fromlist=["main"])
    try:
        return module.main(rest) or 0
    except KeyboardInterrupt:
        from . import spice

        print(f"\ndeltanoise {name}: stopped; {spice.finished} decks finished before the stop are kept in {spice.cache_dir()}, "
              "and the same command resumes from them", file=sys.stderr)
        return 130
    except Exception as error:
        if type(error).__name__.endswith("Error"):
            print(f"deltanoise {name}: {error}", file=sys.stderr)
            return 1
        raise


if __name__ == "__main__":
    sys.exit(main())
