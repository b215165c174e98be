"""Run a test module's test_ functions without pytest."""


def run_tests(namespace):
    """Call every test_ function in namespace, print each result, return the exit code."""
    failed = 0
    for name, test in sorted(namespace.items()):
        if name.startswith("test_") and callable(test):
            try:
                test()
                print(f"pass {name}")
            except Exception as error:  # report every failure, then exit non-zero
                failed += 1
                print(f"FAIL {name}: {error!r}")
    return 1 if failed else 0
