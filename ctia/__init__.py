"""algid-ctia: the tester's trim procedure, its lock-in and the ngspice-backed tester."""
