* select16: 16:1 tree of select2 cells, s0 picks at the inputs

.subckt select16 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 out
+ s0 s0_b s1 s1_b s2 s2_b s3 s3_b off vdda vssa

* level 0
xl0_0 in0 in1 a0 s0 s0_b off vdda vssa select2
xl0_1 in2 in3 a1 s0 s0_b off vdda vssa select2
xl0_2 in4 in5 a2 s0 s0_b off vdda vssa select2
xl0_3 in6 in7 a3 s0 s0_b off vdda vssa select2
xl0_4 in8 in9 a4 s0 s0_b off vdda vssa select2
xl0_5 in10 in11 a5 s0 s0_b off vdda vssa select2
xl0_6 in12 in13 a6 s0 s0_b off vdda vssa select2
xl0_7 in14 in15 a7 s0 s0_b off vdda vssa select2

* level 1
xl1_0 a0 a1 b0 s1 s1_b off vdda vssa select2
xl1_1 a2 a3 b1 s1 s1_b off vdda vssa select2
xl1_2 a4 a5 b2 s1 s1_b off vdda vssa select2
xl1_3 a6 a7 b3 s1 s1_b off vdda vssa select2

* level 2
xl2_0 b0 b1 c0 s2 s2_b off vdda vssa select2
xl2_1 b2 b3 c1 s2 s2_b off vdda vssa select2

* level 3
xl3 c0 c1 out s3 s3_b off vdda vssa select2

.ends select16
