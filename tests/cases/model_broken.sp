deck with an unknown instance

v1 in 0 1
q1 in out 0 nomodel
.tran 10p 1n

.end
