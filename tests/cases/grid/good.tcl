# grid case for tests
index_1 {0.01 0.05 0.2}
index_2 {0.001 0.01}
iterations 2
worst_percent 61.0
