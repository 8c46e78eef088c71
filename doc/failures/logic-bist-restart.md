# Frequency self-test ran again on its own completion

The frequency self-test wrote FREQ but STATUS.busy never fell, so the host's wait timed out (logic bench, frequency self-test case, development debug run). The test's start condition was its request pending and the test idle. In the cycle where the test finished, it was idle again while the request was still pending, so the test restarted before the request was cleared.

Both self-tests now start only when they are neither busy nor finishing in that cycle.
