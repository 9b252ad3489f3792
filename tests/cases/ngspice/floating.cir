floating node c: C1 and C2 leave it without a DC path
V1 a 0 1
R1 a b 1k
C1 b c 1p
C2 c 0 1p
.control
op
echo "vc = $&v(c)"
.endc
.end
