# Single-cut via stacks under minimum area

The same DRC run reported m3.6 (met3 area under 0.24 um2) at six stacks,
and via2.1a_b and via3.1_b (cut longer than 0.2 um) at the stack on the
top head of Rvlo.

Cause: a stack of single cuts leaves a met3 or met4 pad of 0.37 um by
0.37 um where no wider wire lands on it. The stack on Rvlo was centred on
a point off the 5 nm grid, so the cut edges were rounded apart.

Fix: the stack helper in the quad layout snaps its centre to the grid and
puts a 0.55 um square on met3 and met4 wherever the stack passes through
them. The tail uses the same helper.
