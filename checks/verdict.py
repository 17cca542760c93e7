# The closing lines that the project's own checks print, and their exit status


def finish(check, count, broken, failed, noun="cell"):
    """Print the verdict of a check that judged count cells (or cases, as noun says) and return its exit status:
    2 where one could not be judged, 1 where one failed, else 0 with a PASS line."""
    if broken:
        print(f"{check}: FAIL: cannot judge {', '.join(broken)}", flush=True)
    if failed:
        print(f"{check}: FAIL: {'; '.join(failed)}", flush=True)
    if broken:
        return 2
    if failed:
        return 1
    print(f"{check}: PASS: {count} {noun}{'s' if count != 1 else ''}", flush=True)
    return 0
