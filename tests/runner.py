"""Test runner shared by the test scripts."""


def run_tests(namespace):
    tests = [(name, test) for name, test in namespace.items()
             if name.startswith("test_") and callable(test)]
    passed = failed = 0
    for name, test in tests:
        print(f"running {name}", flush=True)
        try:
            test()
        except Exception as problem:
            failed += 1
            print(f"FAIL {name}: {problem}", flush=True)
        else:
            passed += 1
            print(f"ok   {name}", flush=True)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0
