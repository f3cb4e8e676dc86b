pump train measurement: the worst cycles early in the train

* pump current 500 uA: a 50 uA reference
iib 0 ib 50u
vib ib 0 0

* charge of each cycle as a 0.21 ns current pulse into VCTRL
iq 0 out pwl(0 0
+ 9.45000n 0 9.46000n -0 9.66000n -0 9.67000n 0
+ 15.70000n 0 15.71000n 0.000238095 15.91000n 0.000238095 15.92000n 0
+ 21.95000n 0 21.96000n -0 22.16000n -0 22.17000n 0
+ 28.20000n 0 28.21000n -0 28.41000n -0 28.42000n 0
+ 34.45000n 0 34.46000n 3.33333e-05 34.66000n 3.33333e-05 34.67000n 0
+ 40.70000n 0 40.71000n -0 40.91000n -0 40.92000n 0
+ 46.95000n 0 46.96000n -0 47.16000n -0 47.17000n 0
+ 53.20000n 0 53.21000n -1.42857e-05 53.41000n -1.42857e-05 53.42000n 0
+ 59.45000n 0 59.46000n -0.000238095 59.66000n -0.000238095 59.67000n 0
+ 65.70000n 0 65.71000n -0.000714286 65.91000n -0.000714286 65.92000n 0
+ 71.95000n 0 71.96000n -0.000238095 72.16000n -0.000238095 72.17000n 0
+ 78.20000n 0 78.21000n -0.000238095 78.41000n -0.000238095 78.42000n 0
+ 84.45000n 0 84.46000n -0.000238095 84.66000n -0.000238095 84.67000n 0
+ 90.70000n 0 90.71000n -0.000238095 90.91000n -0.000238095 90.92000n 0
+ 96.95000n 0 96.96000n -0.000238095 97.16000n -0.000238095 97.17000n 0
+ 103.20000n 0 103.21000n -0.000238095 103.41000n -0.000238095 103.42000n 0
+ 109.45000n 0 109.46000n 0.000238095 109.66000n 0.000238095 109.67000n 0
+ 115.70000n 0 115.71000n 0.000238095 115.91000n 0.000238095 115.92000n 0
+ 121.95000n 0 121.96000n 0.000238095 122.16000n 0.000238095 122.17000n 0
+ 128.20000n 0 128.21000n 0.000119048 128.41000n 0.000119048 128.42000n 0
+ 134.45000n 0 134.46000n 0.000238095 134.66000n 0.000238095 134.67000n 0
+ 140.70000n 0 140.71000n 0.000238095 140.91000n 0.000238095 140.92000n 0
+ 146.95000n 0 146.96000n 0.000238095 147.16000n 0.000238095 147.17000n 0
+ 153.20000n 0 153.21000n 0.000238095 153.41000n 0.000238095 153.42000n 0
+ 159.45000n 0 159.46000n -0.000238095 159.66000n -0.000238095 159.67000n 0
+ 165.70000n 0 165.71000n -0.000238095 165.91000n -0.000238095 165.92000n 0
+ 171.95000n 0 171.96000n -0.000238095 172.16000n -0.000238095 172.17000n 0
+ 178.20000n 0 178.21000n -0.000238095 178.41000n -0.000238095 178.42000n 0
+ 184.45000n 0 184.46000n -0.000238095 184.66000n -0.000238095 184.67000n 0
+ 190.70000n 0 190.71000n -0.000238095 190.91000n -0.000238095 190.92000n 0
+ 196.95000n 0 196.96000n -0.000238095 197.16000n -0.000238095 197.17000n 0
+ 203.20000n 0 203.21000n -0.000238095 203.41000n -0.000238095 203.42000n 0
+ 209.45000n 0 209.46000n 0.00142857 209.66000n 0.00142857 209.67000n 0
+ 215.70000n 0 215.71000n 0.00142857 215.91000n 0.00142857 215.92000n 0
+ 221.95000n 0 221.96000n 0.00142857 222.16000n 0.00142857 222.17000n 0
+ 228.20000n 0 228.21000n 0.00142857 228.41000n 0.00142857 228.42000n 0
+ 234.45000n 0 234.46000n 0.00142857 234.66000n 0.00142857 234.67000n 0
+ 240.70000n 0 240.71000n 0.00142857 240.91000n 0.00142857 240.92000n 0
+ 246.95000n 0 246.96000n 0.00142857 247.16000n 0.00142857 247.17000n 0
+ 253.20000n 0 253.21000n 0.00142857 253.41000n 0.00142857 253.42000n 0
+ 259.45000n 0 259.46000n -0.00142857 259.66000n -0.00142857 259.67000n 0
+ 265.70000n 0 265.71000n -0.00142857 265.91000n -0.00142857 265.92000n 0
+ 271.95000n 0 271.96000n -0.00142857 272.16000n -0.00142857 272.17000n 0
+ 278.20000n 0 278.21000n -0.00142857 278.41000n -0.00142857 278.42000n 0
+ 284.45000n 0 284.46000n -0.00142857 284.66000n -0.00142857 284.67000n 0
+ 290.70000n 0 290.71000n -0.00142857 290.91000n -0.00142857 290.92000n 0
+ 296.95000n 0 296.96000n -0.00142857 297.16000n -0.00142857 297.17000n 0
+ 303.20000n 0 303.21000n -0.00142857 303.41000n -0.00142857 303.42000n 0
+ 309.45000n 0 309.46000n 0.00142857 309.66000n 0.00142857 309.67000n 0
+ 315.70000n 0 315.71000n 0.00142857 315.91000n 0.00142857 315.92000n 0
+ 321.95000n 0 321.96000n 0.00142857 322.16000n 0.00142857 322.17000n 0
+ 328.20000n 0 328.21000n 0.00142857 328.41000n 0.00142857 328.42000n 0
+ 334.45000n 0 334.46000n 0.00142857 334.66000n 0.00142857 334.67000n 0
+ 340.70000n 0 340.71000n 0.00142857 340.91000n 0.00142857 340.92000n 0
+ 346.95000n 0 346.96000n 0.00142857 347.16000n 0.00142857 347.17000n 0
+ 353.20000n 0 353.21000n 0.00142857 353.41000n 0.00142857 353.42000n 0
+ 359.45000n 0 359.46000n -0.00238095 359.66000n -0.00238095 359.67000n 0
+ 365.70000n 0 365.71000n -0.00238095 365.91000n -0.00238095 365.92000n 0
+ 371.95000n 0 371.96000n -0.00238095 372.16000n -0.00238095 372.17000n 0
+ 378.20000n 0 378.21000n -0.00238095 378.41000n -0.00238095 378.42000n 0
+ 384.45000n 0 384.46000n -0.00238095 384.66000n -0.00238095 384.67000n 0
+ 390.70000n 0 390.71000n -0.00238095 390.91000n -0.00238095 390.92000n 0
+ 396.95000n 0 396.96000n -0.00238095 397.16000n -0.00238095 397.17000n 0
+ 403.20000n 0 403.21000n -0.00238095 403.41000n -0.00238095 403.42000n 0
+ 409.45000n 0 409.46000n 0.00238095 409.66000n 0.00238095 409.67000n 0
+ 415.70000n 0 415.71000n 0.00238095 415.91000n 0.00238095 415.92000n 0
+ 421.95000n 0 421.96000n 0.00238095 422.16000n 0.00238095 422.17000n 0
+ 428.20000n 0 428.21000n 0.00238095 428.41000n 0.00238095 428.42000n 0
+ 434.45000n 0 434.46000n 0.00238095 434.66000n 0.00238095 434.67000n 0
+ 440.70000n 0 440.71000n 0.00285714 440.91000n 0.00285714 440.92000n 0
+ 446.95000n 0 446.96000n 0.00238095 447.16000n 0.00238095 447.17000n 0
+ 453.20000n 0 453.21000n 0.00238095 453.41000n 0.00238095 453.42000n 0
+ 459.45000n 0 459.46000n -0.00238095 459.66000n -0.00238095 459.67000n 0
+ 465.70000n 0 465.71000n -0.00238095 465.91000n -0.00238095 465.92000n 0
+ 471.95000n 0 471.96000n -0.00238095 472.16000n -0.00238095 472.17000n 0
+ 478.20000n 0 478.21000n -0.00238095 478.41000n -0.00238095 478.42000n 0
+ 484.45000n 0 484.46000n -0.00238095 484.66000n -0.00238095 484.67000n 0
+ 490.70000n 0 490.71000n -0.00238095 490.91000n -0.00238095 490.92000n 0
+ 496.95000n 0 496.96000n -0.00238095 497.16000n -0.00238095 497.17000n 0
+ 503.20000n 0 503.21000n -0.00238095 503.41000n -0.00238095 503.42000n 0
+ )
vq out vctrl 0
vvc vctrl 0 0.85

* DUMMY 4 mV above VCTRL, with larger steps before chosen detector edges
vdm dummy 0 pwl(0 0.854
+ 252.00000n 0.854 252.10000n 0.862 252.35000n 0.862 252.45000n 0.854
+ 439.10000n 0.854 439.20000n 0.844 439.45000n 0.844 439.55000n 0.854
+ )

.include benches/pumptrain_measure.sp
.end
