small_raw.txt is a two-point noise plot in ngspice's ASCII raw form (named .txt, because .gitignore keeps waveform files out), written for tests/test_noise.py. Its densities are chosen so that the shares are 16/25 and 9/25 of the total.
