"""Test runner shared by the test scripts."""
import subprocess
import sys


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


def run_script(script, path, timeout=300):
    """Run a measure script on one file and return its exit code, figures and output."""
    result = subprocess.run([sys.executable, str(script), str(path)], capture_output=True,
                            text=True, timeout=timeout)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout
