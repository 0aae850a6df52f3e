* TRIM5..0 held at code 0 through 1 kOhm each
vtrim trimx 0 0
rt5 trimx t5 1k
rt4 trimx t4 1k
rt3 trimx t3 1k
rt2 trimx t2 1k
rt1 trimx t1 1k
rt0 trimx t0 1k
