# Overlay on measured.toml: the falling delay table of sg13g2_inv_1 with its last value lost.
[kit_inverter]
cell_fall_ps = [
    19.8838, 72.1482, 106.608, 163.526, 258.838, 417.664, 682.39,
    39.6842, 117.85, 155.482, 213.66, 309.006, 467.732, 732.414,
    50.4068, 151.895, 196.172, 259.858, 357.974, 517.016, 781.368,
    63.9681, 202.84, 259.958, 337.25, 447.722, 613.551, 878.89,
    82.5663, 278.092, 355.484, 457.674, 595.48, 788.178, 1071.81,
    106.92, 382.434, 493.138, 633.677, 820.791, 1065.94, 1405.99,
    138.582, 518.518, 678.865, 883.179, 1142.1, 1482.3,
]
