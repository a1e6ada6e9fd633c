* deck with no DC solution
Ix 0 x 2m
Bx x 0 I = 1m*tanh(1e3*V(x))
.control
set num_threads=1
op
echo gangmargin-values
print v(x)
echo gangmargin-end
.endc
.end
