Inputs of tests/test_refine.py, written for this project.

- rc_batch.sp.j2: a Jinja2 batch deck of an RC pulse response that steps through its candidates with alterparam and reset, as the refinement's decks do. A candidate whose loop gain k is 1 has no operating point (singular matrix). The tests render it with a `quit 3` after one candidate to stand for a crashed process.
- offset_sampled.toml: the sampled offset spread of the committed design's extracted channel at ss_hot and 3.0 V, with the run that made it, which the refinement's offset figure times the extraction factor is held to.
- main_job_trial34.toml: the main job's refined design of 2026-12-25 as `make JOBS=2` wrote it, whose stage-2 pair loses its headroom in mismatch samples at ss_hot and 3.0 V; the refinement scores it without a violation, which is the listed miss miss:mismatch_headroom.
