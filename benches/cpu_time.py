"""A bench's own CPU time, printed as its last line (docs/cost.md gives it per bench and
corner from CI's run): user + system of the bench's Python process and of every ngspice
process it waited for, in minutes.

    import cpu_time; cpu_time.report()      # in a bench's `if __name__ == "__main__":`
"""
import atexit
import resource


def minutes():
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime) / 60


def report():
    """Print `bench_cpu_minutes = X` when the process ends (sys.exit included)."""
    atexit.register(lambda: print(f"bench_cpu_minutes = {minutes():.2f}", flush=True))
