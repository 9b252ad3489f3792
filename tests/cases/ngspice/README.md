Inputs of tests/test_ngspice.py, written for this project.

- rc.cir: an RC pulse response that prints its figures once.
- tran_abort.cir: a transient that stops at 15 ns after printing an earlier figure; tran_abort.out is its ngspice 45 log.
- floating.cir: a node with no DC path, on which every stepping method fails before ngspice falls back to a transient operating point.
- singular_recovered.out: the first 21 lines of the log of one run of benches/offset.sp, made by `python -m llampsizer predict --offset-samples 40` (tt, 3.0 V, mismatch seed 28) on 2026-12-23, in which a singular matrix at the first guess was solved by dynamic gmin stepping.
- osdi_split.out: the start of the log of benches/offset.sp with KLU on the RC-extracted channel (tt, 3.3 V, mismatch seed 1, the netlist of `signoff sim` at commit 164281c), cut after its first two figures and without the sweep's progress lines. The rppd model's limit warnings on standard output had ngspice's warnings on standard error written into them.
