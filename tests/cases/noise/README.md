small.raw is a two-point noise plot in ngspice's ASCII raw form, written for tests/test_noise.py. Its densities are chosen so that the shares are 16/25 and 9/25 of the total.
