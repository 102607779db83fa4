* deck without parameters
V1 a 0 1
.end
