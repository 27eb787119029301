* one Gaussian draw on a node, for the seed tests
.param scale=1 draw=agauss(0, 1, 1)

vx x 0 {draw*scale}
rx x 0 1k
