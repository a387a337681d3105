* Linearity bench inputs (the project's own test case).
* x = differential input as a fraction of full scale (+-VREF); each sits at a code centre,
* x = (c + 0.5)/512 - 1, so an ideal quantizer gives code c with 0 LSB error.
* lin_x0 is the discarded start-up conversion; lin_x1..lin_x11 are judged; lin_x12 is 0 V,
* whose code is subtracted. Order alternates sign so each conversion follows a far one.
* Read by benches/linearity.sp (.include) and benches/linearity_post.py.
.param lin_n = 13
.param lin_x0 = 0.8994141   $ code 972
.param lin_x1 = -0.8994141   $ code 51
.param lin_x2 = 0.7197266   $ code 880
.param lin_x3 = -0.5400391   $ code 235
.param lin_x4 = 0.3603516   $ code 696
.param lin_x5 = -0.1806641   $ code 419
.param lin_x6 = 0.0009766   $ code 512
.param lin_x7 = 0.1806641   $ code 604
.param lin_x8 = -0.3603516   $ code 327
.param lin_x9 = 0.5400391   $ code 788
.param lin_x10 = -0.7197266   $ code 143
.param lin_x11 = 0.8994141   $ code 972
.param lin_x12 = 0.0000000   $ code 511/512 (0 V)
