class FakePool:
    """A multiprocessing pool that runs its jobs in this process, one after another."""

    def __init__(self, workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *arguments):
        return False

    def map(self, function, jobs):
        return [function(job) for job in jobs]
