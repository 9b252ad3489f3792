RC batch of the refinement tests
* ---------------------------------------------------------------------------
*  rc_batch.sp.j2 : RC pulse response, one candidate after another
* ---------------------------------------------------------------------------
* A candidate whose loop gain k is 1 leaves the node LOOP without a
* solution, and its operating point fails with a singular matrix.

.param r = 1k
.param k = 0.5
Vin  IN 0 pulse(0 1 1n 0.1n 0.1n 10n 1)
R1   IN OUT {r}
C1   OUT 0 1p
E1   LOOP 0 LOOP 0 {k}
R2   LOOP 0 1k

.control
set num_threads=1
{% for candidate in candidates %}
echo "candidate_begin = {{ candidate.index }}"
alterparam r = {{ candidate.r }}
alterparam k = {{ candidate.k }}
reset
tran 0.1n 20n
meas tran peak max v(out) from=0 to=20n
meas tran t50 when v(out)=0.5 rise=1
echo "candidate_end = {{ candidate.index }}"
{% if crash is not none and candidate.index == crash %}quit 3
{% endif %}{% endfor %}
.endc
.end
