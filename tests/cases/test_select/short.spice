* TEST_SHORT high from the start, following VDDD's ramp
vtest test_s 0 pwl(0 0 {ramp} {vddd})
