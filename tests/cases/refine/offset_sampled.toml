# Sampled offset spread that tests/test_refine.py holds the refinement's
# offset figure to, times the offset extraction factor of design/sizing.toml.
# Run: `signoff sim signoff/channel.toml offset --corner ss_hot --at vdd=3.0
# --samples 400 -j 2` after `make netlist layout` in a clone of commit
# 9f96b59 on 2026-12-25, on the RC-extracted channel of design/channel.toml
# (the committed design). The same design read 0.06345 fC over 400 samples
# on its schematic in the same clone.
corner   = "ss_hot"
vdd      = 3.0
samples  = 400
sigma_fc = 0.06606289
# three standard errors of a 400-sample sigma, 1/sqrt(2 * 399) = 3.5 % each
tolerance = 0.106
