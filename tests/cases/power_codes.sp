* Power bench code set (the project's own test case), also the model's energy code set.
* pw_x0 (code 512) is the discarded start-up conversion; pw_x1..pw_x8 are measured: eight
* codes spread over the range with mixed bit patterns, at code centres x = (c + 0.5)/512 - 1.
* Read by benches/power.sp (.include) and benches/power_post.py.
.param pw_n = 9
.param pw_x0 = 0.0009766   $ code 512
.param pw_x1 = -0.9267578   $ code 37
.param pw_x2 = 0.9345703   $ code 990
.param pw_x3 = -0.6064453   $ code 201
.param pw_x4 = 0.5888672   $ code 813
.param pw_x5 = -0.2998047   $ code 358
.param pw_x6 = 0.2802734   $ code 655
.param pw_x7 = -0.0888672   $ code 466
.param pw_x8 = 0.1513672   $ code 589
