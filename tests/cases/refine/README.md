Inputs of tests/test_refine.py, written for this project.

- rc_batch.sp.j2: a Jinja2 batch deck of an RC pulse response that steps through its candidates with alterparam and reset, as the refinement's decks do. A candidate whose loop gain k is 1 has no operating point (singular matrix). The tests render it with a `quit 3` after one candidate to stand for a crashed process.
