rdummy a 0 1k
vdummy a 0 {vdd}
.control
op
echo ontime_gate 0 0.000000e+00 0.45000 1.80000
echo ontime_gate 0 6.510417e-12 0.74297 1.80098
echo ontime_gate 0 1.302083e-11 1.03594 1.80195
echo ontime_gate 0 1.953125e-11 1.32891 1.80290
echo ontime_gate 0 2.604167e-11 1.62188 1.80383
echo ontime_gate 0 3.255208e-11 1.80000 1.80471
echo ontime_gate 0 3.906250e-11 1.80000 1.80556
echo ontime_gate 0 4.557292e-11 1.80000 1.80634
echo ontime_gate 0 5.208333e-11 1.80000 1.80707
echo ontime_gate 0 5.859375e-11 1.80000 1.80773
echo ontime_gate 0 6.510417e-11 1.80000 1.80831
echo ontime_gate 0 7.161458e-11 1.80000 1.80882
echo ontime_gate 0 7.812500e-11 1.80000 1.80924
echo ontime_gate 0 8.463542e-11 1.80000 1.80957
echo ontime_gate 0 9.114583e-11 1.80000 1.80981
echo ontime_gate 0 9.765625e-11 1.80000 1.80995
echo ontime_gate 0 1.041667e-10 1.80000 1.81000
echo ontime_gate 0 1.106771e-10 1.80000 1.80995
echo ontime_gate 0 1.171875e-10 1.70156 1.80981
echo ontime_gate 0 1.236979e-10 1.40859 1.80957
echo ontime_gate 0 1.302083e-10 1.11562 1.80924
echo ontime_gate 0 1.367188e-10 0.82266 1.80882
echo ontime_gate 0 1.432292e-10 0.52969 1.80831
echo ontime_gate 0 1.497396e-10 0.23672 1.80773
echo ontime_gate 0 1.562500e-10 0.00000 1.80707
echo ontime_gate 0 1.627604e-10 0.00000 1.80634
echo ontime_gate 0 1.692708e-10 0.00000 1.80556
echo ontime_gate 0 1.757812e-10 0.00000 1.80471
echo ontime_gate 0 1.822917e-10 0.00000 1.80383
echo ontime_gate 0 1.888021e-10 0.00000 1.80290
echo ontime_gate 0 1.953125e-10 0.00000 1.80195
echo ontime_gate 0 2.018229e-10 0.00000 1.80098
echo ontime_gate 0 2.083333e-10 0.00000 1.80000
echo ontime_gate 0 2.148438e-10 0.00000 1.79902
echo ontime_gate 0 2.213542e-10 0.00000 1.79805
echo ontime_gate 0 2.278646e-10 0.00000 1.79710
echo ontime_gate 0 2.343750e-10 0.00000 1.79617
echo ontime_gate 0 2.408854e-10 0.00000 1.79529
echo ontime_gate 0 2.473958e-10 0.00000 1.79444
echo ontime_gate 0 2.539062e-10 0.00000 1.79366
echo ontime_gate 0 2.604167e-10 0.00000 1.79293
echo ontime_gate 0 2.669271e-10 0.00000 1.79227
echo ontime_gate 0 2.734375e-10 0.00000 1.79169
echo ontime_gate 0 2.799479e-10 0.00000 1.79118
echo ontime_gate 0 2.864583e-10 0.00000 1.79076
echo ontime_gate 0 2.929687e-10 0.00000 1.79043
echo ontime_gate 0 2.994792e-10 0.00000 1.79019
echo ontime_gate 0 3.059896e-10 0.00000 1.79005
echo ontime_gate 0 3.125000e-10 0.00000 1.79000
echo ontime_gate 0 3.190104e-10 0.00000 1.79005
echo ontime_gate 0 3.255208e-10 0.00000 1.79019
echo ontime_gate 0 3.320313e-10 0.00000 1.79043
echo ontime_gate 0 3.385417e-10 0.00000 1.79076
echo ontime_gate 0 3.450521e-10 0.00000 1.79118
echo ontime_gate 0 3.515625e-10 0.00000 1.79169
echo ontime_gate 0 3.580729e-10 0.00000 1.79227
echo ontime_gate 0 3.645833e-10 0.00000 1.79293
echo ontime_gate 0 3.710938e-10 0.00000 1.79366
echo ontime_gate 0 3.776042e-10 0.00000 1.79444
echo ontime_gate 0 3.841146e-10 0.00000 1.79529
echo ontime_gate 0 3.906250e-10 0.00000 1.79617
echo ontime_gate 0 3.971354e-10 0.00000 1.79710
echo ontime_gate 0 4.036458e-10 0.00000 1.79805
echo ontime_gate 0 4.101563e-10 0.00000 1.79902
echo ontime_width 0 0.5 30.000
echo ontime_code0_pct = 30.000
echo ontime_gate 1 0.000000e+00 0.45000 1.80000
echo ontime_gate 1 6.510417e-12 0.74297 1.80098
echo ontime_gate 1 1.302083e-11 1.03594 1.80195
echo ontime_gate 1 1.953125e-11 1.32891 1.80290
echo ontime_gate 1 2.604167e-11 1.62188 1.80383
echo ontime_gate 1 3.255208e-11 1.80000 1.80471
echo ontime_gate 1 3.906250e-11 1.80000 1.80556
echo ontime_gate 1 4.557292e-11 1.80000 1.80634
echo ontime_gate 1 5.208333e-11 1.80000 1.80707
echo ontime_gate 1 5.859375e-11 1.80000 1.80773
echo ontime_gate 1 6.510417e-11 1.80000 1.80831
echo ontime_gate 1 7.161458e-11 1.80000 1.80882
echo ontime_gate 1 7.812500e-11 1.80000 1.80924
echo ontime_gate 1 8.463542e-11 1.80000 1.80957
echo ontime_gate 1 9.114583e-11 1.80000 1.80981
echo ontime_gate 1 9.765625e-11 1.80000 1.80995
echo ontime_gate 1 1.041667e-10 1.80000 1.81000
echo ontime_gate 1 1.106771e-10 1.80000 1.80995
echo ontime_gate 1 1.171875e-10 1.80000 1.80981
echo ontime_gate 1 1.236979e-10 1.80000 1.80957
echo ontime_gate 1 1.302083e-10 1.58437 1.80924
echo ontime_gate 1 1.367188e-10 1.29141 1.80882
echo ontime_gate 1 1.432292e-10 0.99844 1.80831
echo ontime_gate 1 1.497396e-10 0.70547 1.80773
echo ontime_gate 1 1.562500e-10 0.41250 1.80707
echo ontime_gate 1 1.627604e-10 0.11953 1.80634
echo ontime_gate 1 1.692708e-10 0.00000 1.80556
echo ontime_gate 1 1.757812e-10 0.00000 1.80471
echo ontime_gate 1 1.822917e-10 0.00000 1.80383
echo ontime_gate 1 1.888021e-10 0.00000 1.80290
echo ontime_gate 1 1.953125e-10 0.00000 1.80195
echo ontime_gate 1 2.018229e-10 0.00000 1.80098
echo ontime_gate 1 2.083333e-10 0.00000 1.80000
echo ontime_gate 1 2.148438e-10 0.00000 1.79902
echo ontime_gate 1 2.213542e-10 0.00000 1.79805
echo ontime_gate 1 2.278646e-10 0.00000 1.79710
echo ontime_gate 1 2.343750e-10 0.00000 1.79617
echo ontime_gate 1 2.408854e-10 0.00000 1.79529
echo ontime_gate 1 2.473958e-10 0.00000 1.79444
echo ontime_gate 1 2.539062e-10 0.00000 1.79366
echo ontime_gate 1 2.604167e-10 0.00000 1.79293
echo ontime_gate 1 2.669271e-10 0.00000 1.79227
echo ontime_gate 1 2.734375e-10 0.00000 1.79169
echo ontime_gate 1 2.799479e-10 0.00000 1.79118
echo ontime_gate 1 2.864583e-10 0.00000 1.79076
echo ontime_gate 1 2.929687e-10 0.00000 1.79043
echo ontime_gate 1 2.994792e-10 0.00000 1.79019
echo ontime_gate 1 3.059896e-10 0.00000 1.79005
echo ontime_gate 1 3.125000e-10 0.00000 1.79000
echo ontime_gate 1 3.190104e-10 0.00000 1.79005
echo ontime_gate 1 3.255208e-10 0.00000 1.79019
echo ontime_gate 1 3.320313e-10 0.00000 1.79043
echo ontime_gate 1 3.385417e-10 0.00000 1.79076
echo ontime_gate 1 3.450521e-10 0.00000 1.79118
echo ontime_gate 1 3.515625e-10 0.00000 1.79169
echo ontime_gate 1 3.580729e-10 0.00000 1.79227
echo ontime_gate 1 3.645833e-10 0.00000 1.79293
echo ontime_gate 1 3.710938e-10 0.00000 1.79366
echo ontime_gate 1 3.776042e-10 0.00000 1.79444
echo ontime_gate 1 3.841146e-10 0.00000 1.79529
echo ontime_gate 1 3.906250e-10 0.00000 1.79617
echo ontime_gate 1 3.971354e-10 0.00000 1.79710
echo ontime_gate 1 4.036458e-10 0.00000 1.79805
echo ontime_gate 1 4.101563e-10 0.00000 1.79902
echo ontime_width 1 0.5 32.500
echo ontime_code1_pct = 32.500
echo ontime_gate 2 0.000000e+00 0.45000 1.80000
echo ontime_gate 2 6.510417e-12 0.74297 1.80098
echo ontime_gate 2 1.302083e-11 1.03594 1.80195
echo ontime_gate 2 1.953125e-11 1.32891 1.80290
echo ontime_gate 2 2.604167e-11 1.62188 1.80383
echo ontime_gate 2 3.255208e-11 1.80000 1.80471
echo ontime_gate 2 3.906250e-11 1.80000 1.80556
echo ontime_gate 2 4.557292e-11 1.80000 1.80634
echo ontime_gate 2 5.208333e-11 1.80000 1.80707
echo ontime_gate 2 5.859375e-11 1.80000 1.80773
echo ontime_gate 2 6.510417e-11 1.80000 1.80831
echo ontime_gate 2 7.161458e-11 1.80000 1.80882
echo ontime_gate 2 7.812500e-11 1.80000 1.80924
echo ontime_gate 2 8.463542e-11 1.80000 1.80957
echo ontime_gate 2 9.114583e-11 1.80000 1.80981
echo ontime_gate 2 9.765625e-11 1.80000 1.80995
echo ontime_gate 2 1.041667e-10 1.80000 1.81000
echo ontime_gate 2 1.106771e-10 1.80000 1.80995
echo ontime_gate 2 1.171875e-10 1.80000 1.80981
echo ontime_gate 2 1.236979e-10 1.80000 1.80957
echo ontime_gate 2 1.302083e-10 1.80000 1.80924
echo ontime_gate 2 1.367188e-10 1.76016 1.80882
echo ontime_gate 2 1.432292e-10 1.46719 1.80831
echo ontime_gate 2 1.497396e-10 1.17422 1.80773
echo ontime_gate 2 1.562500e-10 0.88125 1.80707
echo ontime_gate 2 1.627604e-10 0.58828 1.80634
echo ontime_gate 2 1.692708e-10 0.29531 1.80556
echo ontime_gate 2 1.757812e-10 0.00234 1.80471
echo ontime_gate 2 1.822917e-10 0.00000 1.80383
echo ontime_gate 2 1.888021e-10 0.00000 1.80290
echo ontime_gate 2 1.953125e-10 0.00000 1.80195
echo ontime_gate 2 2.018229e-10 0.00000 1.80098
echo ontime_gate 2 2.083333e-10 0.00000 1.80000
echo ontime_gate 2 2.148438e-10 0.00000 1.79902
echo ontime_gate 2 2.213542e-10 0.00000 1.79805
echo ontime_gate 2 2.278646e-10 0.00000 1.79710
echo ontime_gate 2 2.343750e-10 0.00000 1.79617
echo ontime_gate 2 2.408854e-10 0.00000 1.79529
echo ontime_gate 2 2.473958e-10 0.00000 1.79444
echo ontime_gate 2 2.539062e-10 0.00000 1.79366
echo ontime_gate 2 2.604167e-10 0.00000 1.79293
echo ontime_gate 2 2.669271e-10 0.00000 1.79227
echo ontime_gate 2 2.734375e-10 0.00000 1.79169
echo ontime_gate 2 2.799479e-10 0.00000 1.79118
echo ontime_gate 2 2.864583e-10 0.00000 1.79076
echo ontime_gate 2 2.929687e-10 0.00000 1.79043
echo ontime_gate 2 2.994792e-10 0.00000 1.79019
echo ontime_gate 2 3.059896e-10 0.00000 1.79005
echo ontime_gate 2 3.125000e-10 0.00000 1.79000
echo ontime_gate 2 3.190104e-10 0.00000 1.79005
echo ontime_gate 2 3.255208e-10 0.00000 1.79019
echo ontime_gate 2 3.320313e-10 0.00000 1.79043
echo ontime_gate 2 3.385417e-10 0.00000 1.79076
echo ontime_gate 2 3.450521e-10 0.00000 1.79118
echo ontime_gate 2 3.515625e-10 0.00000 1.79169
echo ontime_gate 2 3.580729e-10 0.00000 1.79227
echo ontime_gate 2 3.645833e-10 0.00000 1.79293
echo ontime_gate 2 3.710938e-10 0.00000 1.79366
echo ontime_gate 2 3.776042e-10 0.00000 1.79444
echo ontime_gate 2 3.841146e-10 0.00000 1.79529
echo ontime_gate 2 3.906250e-10 0.00000 1.79617
echo ontime_gate 2 3.971354e-10 0.00000 1.79710
echo ontime_gate 2 4.036458e-10 0.00000 1.79805
echo ontime_gate 2 4.101563e-10 0.00000 1.79902
echo ontime_width 2 0.5 35.000
echo ontime_code2_pct = 35.000
echo ontime_gate 3 0.000000e+00 0.45000 1.80000
echo ontime_gate 3 6.510417e-12 0.74297 1.80098
echo ontime_gate 3 1.302083e-11 1.03594 1.80195
echo ontime_gate 3 1.953125e-11 1.32891 1.80290
echo ontime_gate 3 2.604167e-11 1.62188 1.80383
echo ontime_gate 3 3.255208e-11 1.80000 1.80471
echo ontime_gate 3 3.906250e-11 1.80000 1.80556
echo ontime_gate 3 4.557292e-11 1.80000 1.80634
echo ontime_gate 3 5.208333e-11 1.80000 1.80707
echo ontime_gate 3 5.859375e-11 1.80000 1.80773
echo ontime_gate 3 6.510417e-11 1.80000 1.80831
echo ontime_gate 3 7.161458e-11 1.80000 1.80882
echo ontime_gate 3 7.812500e-11 1.80000 1.80924
echo ontime_gate 3 8.463542e-11 1.80000 1.80957
echo ontime_gate 3 9.114583e-11 1.80000 1.80981
echo ontime_gate 3 9.765625e-11 1.80000 1.80995
echo ontime_gate 3 1.041667e-10 1.80000 1.81000
echo ontime_gate 3 1.106771e-10 1.80000 1.80995
echo ontime_gate 3 1.171875e-10 1.80000 1.80981
echo ontime_gate 3 1.236979e-10 1.80000 1.80957
echo ontime_gate 3 1.302083e-10 1.80000 1.80924
echo ontime_gate 3 1.367188e-10 1.80000 1.80882
echo ontime_gate 3 1.432292e-10 1.80000 1.80831
echo ontime_gate 3 1.497396e-10 1.64297 1.80773
echo ontime_gate 3 1.562500e-10 1.35000 1.80707
echo ontime_gate 3 1.627604e-10 1.05703 1.80634
echo ontime_gate 3 1.692708e-10 0.76406 1.80556
echo ontime_gate 3 1.757812e-10 0.47109 1.80471
echo ontime_gate 3 1.822917e-10 0.17812 1.80383
echo ontime_gate 3 1.888021e-10 0.00000 1.80290
echo ontime_gate 3 1.953125e-10 0.00000 1.80195
echo ontime_gate 3 2.018229e-10 0.00000 1.80098
echo ontime_gate 3 2.083333e-10 0.00000 1.80000
echo ontime_gate 3 2.148438e-10 0.00000 1.79902
echo ontime_gate 3 2.213542e-10 0.00000 1.79805
echo ontime_gate 3 2.278646e-10 0.00000 1.79710
echo ontime_gate 3 2.343750e-10 0.00000 1.79617
echo ontime_gate 3 2.408854e-10 0.00000 1.79529
echo ontime_gate 3 2.473958e-10 0.00000 1.79444
echo ontime_gate 3 2.539062e-10 0.00000 1.79366
echo ontime_gate 3 2.604167e-10 0.00000 1.79293
echo ontime_gate 3 2.669271e-10 0.00000 1.79227
echo ontime_gate 3 2.734375e-10 0.00000 1.79169
echo ontime_gate 3 2.799479e-10 0.00000 1.79118
echo ontime_gate 3 2.864583e-10 0.00000 1.79076
echo ontime_gate 3 2.929687e-10 0.00000 1.79043
echo ontime_gate 3 2.994792e-10 0.00000 1.79019
echo ontime_gate 3 3.059896e-10 0.00000 1.79005
echo ontime_gate 3 3.125000e-10 0.00000 1.79000
echo ontime_gate 3 3.190104e-10 0.00000 1.79005
echo ontime_gate 3 3.255208e-10 0.00000 1.79019
echo ontime_gate 3 3.320313e-10 0.00000 1.79043
echo ontime_gate 3 3.385417e-10 0.00000 1.79076
echo ontime_gate 3 3.450521e-10 0.00000 1.79118
echo ontime_gate 3 3.515625e-10 0.00000 1.79169
echo ontime_gate 3 3.580729e-10 0.00000 1.79227
echo ontime_gate 3 3.645833e-10 0.00000 1.79293
echo ontime_gate 3 3.710938e-10 0.00000 1.79366
echo ontime_gate 3 3.776042e-10 0.00000 1.79444
echo ontime_gate 3 3.841146e-10 0.00000 1.79529
echo ontime_gate 3 3.906250e-10 0.00000 1.79617
echo ontime_gate 3 3.971354e-10 0.00000 1.79710
echo ontime_gate 3 4.036458e-10 0.00000 1.79805
echo ontime_gate 3 4.101563e-10 0.00000 1.79902
echo ontime_width 3 0.5 37.500
echo ontime_code3_pct = 37.500
echo ontime_gate 4 0.000000e+00 0.45000 1.80000
echo ontime_gate 4 6.510417e-12 0.74297 1.80098
echo ontime_gate 4 1.302083e-11 1.03594 1.80195
echo ontime_gate 4 1.953125e-11 1.32891 1.80290
echo ontime_gate 4 2.604167e-11 1.62188 1.80383
echo ontime_gate 4 3.255208e-11 1.80000 1.80471
echo ontime_gate 4 3.906250e-11 1.80000 1.80556
echo ontime_gate 4 4.557292e-11 1.80000 1.80634
echo ontime_gate 4 5.208333e-11 1.80000 1.80707
echo ontime_gate 4 5.859375e-11 1.80000 1.80773
echo ontime_gate 4 6.510417e-11 1.80000 1.80831
echo ontime_gate 4 7.161458e-11 1.80000 1.80882
echo ontime_gate 4 7.812500e-11 1.80000 1.80924
echo ontime_gate 4 8.463542e-11 1.80000 1.80957
echo ontime_gate 4 9.114583e-11 1.80000 1.80981
echo ontime_gate 4 9.765625e-11 1.80000 1.80995
echo ontime_gate 4 1.041667e-10 1.80000 1.81000
echo ontime_gate 4 1.106771e-10 1.80000 1.80995
echo ontime_gate 4 1.171875e-10 1.80000 1.80981
echo ontime_gate 4 1.236979e-10 1.80000 1.80957
echo ontime_gate 4 1.302083e-10 1.80000 1.80924
echo ontime_gate 4 1.367188e-10 1.80000 1.80882
echo ontime_gate 4 1.432292e-10 1.80000 1.80831
echo ontime_gate 4 1.497396e-10 1.80000 1.80773
echo ontime_gate 4 1.562500e-10 1.80000 1.80707
echo ontime_gate 4 1.627604e-10 1.52578 1.80634
echo ontime_gate 4 1.692708e-10 1.23281 1.80556
echo ontime_gate 4 1.757812e-10 0.93984 1.80471
echo ontime_gate 4 1.822917e-10 0.64688 1.80383
echo ontime_gate 4 1.888021e-10 0.35391 1.80290
echo ontime_gate 4 1.953125e-10 0.06094 1.80195
echo ontime_gate 4 2.018229e-10 0.00000 1.80098
echo ontime_gate 4 2.083333e-10 0.00000 1.80000
echo ontime_gate 4 2.148438e-10 0.00000 1.79902
echo ontime_gate 4 2.213542e-10 0.00000 1.79805
echo ontime_gate 4 2.278646e-10 0.00000 1.79710
echo ontime_gate 4 2.343750e-10 0.00000 1.79617
echo ontime_gate 4 2.408854e-10 0.00000 1.79529
echo ontime_gate 4 2.473958e-10 0.00000 1.79444
echo ontime_gate 4 2.539062e-10 0.00000 1.79366
echo ontime_gate 4 2.604167e-10 0.00000 1.79293
echo ontime_gate 4 2.669271e-10 0.00000 1.79227
echo ontime_gate 4 2.734375e-10 0.00000 1.79169
echo ontime_gate 4 2.799479e-10 0.00000 1.79118
echo ontime_gate 4 2.864583e-10 0.00000 1.79076
echo ontime_gate 4 2.929687e-10 0.00000 1.79043
echo ontime_gate 4 2.994792e-10 0.00000 1.79019
echo ontime_gate 4 3.059896e-10 0.00000 1.79005
echo ontime_gate 4 3.125000e-10 0.00000 1.79000
echo ontime_gate 4 3.190104e-10 0.00000 1.79005
echo ontime_gate 4 3.255208e-10 0.00000 1.79019
echo ontime_gate 4 3.320313e-10 0.00000 1.79043
echo ontime_gate 4 3.385417e-10 0.00000 1.79076
echo ontime_gate 4 3.450521e-10 0.00000 1.79118
echo ontime_gate 4 3.515625e-10 0.00000 1.79169
echo ontime_gate 4 3.580729e-10 0.00000 1.79227
echo ontime_gate 4 3.645833e-10 0.00000 1.79293
echo ontime_gate 4 3.710938e-10 0.00000 1.79366
echo ontime_gate 4 3.776042e-10 0.00000 1.79444
echo ontime_gate 4 3.841146e-10 0.00000 1.79529
echo ontime_gate 4 3.906250e-10 0.00000 1.79617
echo ontime_gate 4 3.971354e-10 0.00000 1.79710
echo ontime_gate 4 4.036458e-10 0.00000 1.79805
echo ontime_gate 4 4.101563e-10 0.00000 1.79902
echo ontime_width 4 0.5 40.000
echo ontime_code4_pct = 40.000
echo ontime_gate 5 0.000000e+00 0.45000 1.80000
echo ontime_gate 5 6.510417e-12 0.74297 1.80098
echo ontime_gate 5 1.302083e-11 1.03594 1.80195
echo ontime_gate 5 1.953125e-11 1.32891 1.80290
echo ontime_gate 5 2.604167e-11 1.62188 1.80383
echo ontime_gate 5 3.255208e-11 1.80000 1.80471
echo ontime_gate 5 3.906250e-11 1.80000 1.80556
echo ontime_gate 5 4.557292e-11 1.80000 1.80634
echo ontime_gate 5 5.208333e-11 1.80000 1.80707
echo ontime_gate 5 5.859375e-11 1.80000 1.80773
echo ontime_gate 5 6.510417e-11 1.80000 1.80831
echo ontime_gate 5 7.161458e-11 1.80000 1.80882
echo ontime_gate 5 7.812500e-11 1.80000 1.80924
echo ontime_gate 5 8.463542e-11 1.80000 1.80957
echo ontime_gate 5 9.114583e-11 1.80000 1.80981
echo ontime_gate 5 9.765625e-11 1.80000 1.80995
echo ontime_gate 5 1.041667e-10 1.80000 1.81000
echo ontime_gate 5 1.106771e-10 1.80000 1.80995
echo ontime_gate 5 1.171875e-10 1.80000 1.80981
echo ontime_gate 5 1.236979e-10 1.80000 1.80957
echo ontime_gate 5 1.302083e-10 1.80000 1.80924
echo ontime_gate 5 1.367188e-10 1.80000 1.80882
echo ontime_gate 5 1.432292e-10 1.80000 1.80831
echo ontime_gate 5 1.497396e-10 1.80000 1.80773
echo ontime_gate 5 1.562500e-10 1.80000 1.80707
echo ontime_gate 5 1.627604e-10 1.80000 1.80634
echo ontime_gate 5 1.692708e-10 1.70156 1.80556
echo ontime_gate 5 1.757812e-10 1.40859 1.80471
echo ontime_gate 5 1.822917e-10 1.11562 1.80383
echo ontime_gate 5 1.888021e-10 0.82266 1.80290
echo ontime_gate 5 1.953125e-10 0.52969 1.80195
echo ontime_gate 5 2.018229e-10 0.23672 1.80098
echo ontime_gate 5 2.083333e-10 0.00000 1.80000
echo ontime_gate 5 2.148438e-10 0.00000 1.79902
echo ontime_gate 5 2.213542e-10 0.00000 1.79805
echo ontime_gate 5 2.278646e-10 0.00000 1.79710
echo ontime_gate 5 2.343750e-10 0.00000 1.79617
echo ontime_gate 5 2.408854e-10 0.00000 1.79529
echo ontime_gate 5 2.473958e-10 0.00000 1.79444
echo ontime_gate 5 2.539062e-10 0.00000 1.79366
echo ontime_gate 5 2.604167e-10 0.00000 1.79293
echo ontime_gate 5 2.669271e-10 0.00000 1.79227
echo ontime_gate 5 2.734375e-10 0.00000 1.79169
echo ontime_gate 5 2.799479e-10 0.00000 1.79118
echo ontime_gate 5 2.864583e-10 0.00000 1.79076
echo ontime_gate 5 2.929687e-10 0.00000 1.79043
echo ontime_gate 5 2.994792e-10 0.00000 1.79019
echo ontime_gate 5 3.059896e-10 0.00000 1.79005
echo ontime_gate 5 3.125000e-10 0.00000 1.79000
echo ontime_gate 5 3.190104e-10 0.00000 1.79005
echo ontime_gate 5 3.255208e-10 0.00000 1.79019
echo ontime_gate 5 3.320313e-10 0.00000 1.79043
echo ontime_gate 5 3.385417e-10 0.00000 1.79076
echo ontime_gate 5 3.450521e-10 0.00000 1.79118
echo ontime_gate 5 3.515625e-10 0.00000 1.79169
echo ontime_gate 5 3.580729e-10 0.00000 1.79227
echo ontime_gate 5 3.645833e-10 0.00000 1.79293
echo ontime_gate 5 3.710938e-10 0.00000 1.79366
echo ontime_gate 5 3.776042e-10 0.00000 1.79444
echo ontime_gate 5 3.841146e-10 0.00000 1.79529
echo ontime_gate 5 3.906250e-10 0.00000 1.79617
echo ontime_gate 5 3.971354e-10 0.00000 1.79710
echo ontime_gate 5 4.036458e-10 0.00000 1.79805
echo ontime_gate 5 4.101563e-10 0.00000 1.79902
echo ontime_width 5 0.5 42.500
echo ontime_code5_pct = 42.500
echo ontime_gate 6 0.000000e+00 0.45000 1.80000
echo ontime_gate 6 6.510417e-12 0.74297 1.80098
echo ontime_gate 6 1.302083e-11 1.03594 1.80195
echo ontime_gate 6 1.953125e-11 1.32891 1.80290
echo ontime_gate 6 2.604167e-11 1.62188 1.80383
echo ontime_gate 6 3.255208e-11 1.80000 1.80471
echo ontime_gate 6 3.906250e-11 1.80000 1.80556
echo ontime_gate 6 4.557292e-11 1.80000 1.80634
echo ontime_gate 6 5.208333e-11 1.80000 1.80707
echo ontime_gate 6 5.859375e-11 1.80000 1.80773
echo ontime_gate 6 6.510417e-11 1.80000 1.80831
echo ontime_gate 6 7.161458e-11 1.80000 1.80882
echo ontime_gate 6 7.812500e-11 1.80000 1.80924
echo ontime_gate 6 8.463542e-11 1.80000 1.80957
echo ontime_gate 6 9.114583e-11 1.80000 1.80981
echo ontime_gate 6 9.765625e-11 1.80000 1.80995
echo ontime_gate 6 1.041667e-10 1.80000 1.81000
echo ontime_gate 6 1.106771e-10 1.80000 1.80995
echo ontime_gate 6 1.171875e-10 1.80000 1.80981
echo ontime_gate 6 1.236979e-10 1.80000 1.80957
echo ontime_gate 6 1.302083e-10 1.80000 1.80924
echo ontime_gate 6 1.367188e-10 1.80000 1.80882
echo ontime_gate 6 1.432292e-10 1.80000 1.80831
echo ontime_gate 6 1.497396e-10 1.80000 1.80773
echo ontime_gate 6 1.562500e-10 1.80000 1.80707
echo ontime_gate 6 1.627604e-10 1.80000 1.80634
echo ontime_gate 6 1.692708e-10 1.80000 1.80556
echo ontime_gate 6 1.757812e-10 1.80000 1.80471
echo ontime_gate 6 1.822917e-10 1.58437 1.80383
echo ontime_gate 6 1.888021e-10 1.29141 1.80290
echo ontime_gate 6 1.953125e-10 0.99844 1.80195
echo ontime_gate 6 2.018229e-10 0.70547 1.80098
echo ontime_gate 6 2.083333e-10 0.41250 1.80000
echo ontime_gate 6 2.148438e-10 0.11953 1.79902
echo ontime_gate 6 2.213542e-10 0.00000 1.79805
echo ontime_gate 6 2.278646e-10 0.00000 1.79710
echo ontime_gate 6 2.343750e-10 0.00000 1.79617
echo ontime_gate 6 2.408854e-10 0.00000 1.79529
echo ontime_gate 6 2.473958e-10 0.00000 1.79444
echo ontime_gate 6 2.539062e-10 0.00000 1.79366
echo ontime_gate 6 2.604167e-10 0.00000 1.79293
echo ontime_gate 6 2.669271e-10 0.00000 1.79227
echo ontime_gate 6 2.734375e-10 0.00000 1.79169
echo ontime_gate 6 2.799479e-10 0.00000 1.79118
echo ontime_gate 6 2.864583e-10 0.00000 1.79076
echo ontime_gate 6 2.929687e-10 0.00000 1.79043
echo ontime_gate 6 2.994792e-10 0.00000 1.79019
echo ontime_gate 6 3.059896e-10 0.00000 1.79005
echo ontime_gate 6 3.125000e-10 0.00000 1.79000
echo ontime_gate 6 3.190104e-10 0.00000 1.79005
echo ontime_gate 6 3.255208e-10 0.00000 1.79019
echo ontime_gate 6 3.320313e-10 0.00000 1.79043
echo ontime_gate 6 3.385417e-10 0.00000 1.79076
echo ontime_gate 6 3.450521e-10 0.00000 1.79118
echo ontime_gate 6 3.515625e-10 0.00000 1.79169
echo ontime_gate 6 3.580729e-10 0.00000 1.79227
echo ontime_gate 6 3.645833e-10 0.00000 1.79293
echo ontime_gate 6 3.710938e-10 0.00000 1.79366
echo ontime_gate 6 3.776042e-10 0.00000 1.79444
echo ontime_gate 6 3.841146e-10 0.00000 1.79529
echo ontime_gate 6 3.906250e-10 0.00000 1.79617
echo ontime_gate 6 3.971354e-10 0.00000 1.79710
echo ontime_gate 6 4.036458e-10 0.00000 1.79805
echo ontime_gate 6 4.101563e-10 0.00000 1.79902
echo ontime_width 6 0.5 45.000
echo ontime_code6_pct = 45.000
echo ontime_gate 7 0.000000e+00 0.45000 1.80000
echo ontime_gate 7 6.510417e-12 0.74297 1.80098
echo ontime_gate 7 1.302083e-11 1.03594 1.80195
echo ontime_gate 7 1.953125e-11 1.32891 1.80290
echo ontime_gate 7 2.604167e-11 1.62188 1.80383
echo ontime_gate 7 3.255208e-11 1.80000 1.80471
echo ontime_gate 7 3.906250e-11 1.80000 1.80556
echo ontime_gate 7 4.557292e-11 1.80000 1.80634
echo ontime_gate 7 5.208333e-11 1.80000 1.80707
echo ontime_gate 7 5.859375e-11 1.80000 1.80773
echo ontime_gate 7 6.510417e-11 1.80000 1.80831
echo ontime_gate 7 7.161458e-11 1.80000 1.80882
echo ontime_gate 7 7.812500e-11 1.80000 1.80924
echo ontime_gate 7 8.463542e-11 1.80000 1.80957
echo ontime_gate 7 9.114583e-11 1.80000 1.80981
echo ontime_gate 7 9.765625e-11 1.80000 1.80995
echo ontime_gate 7 1.041667e-10 1.80000 1.81000
echo ontime_gate 7 1.106771e-10 1.80000 1.80995
echo ontime_gate 7 1.171875e-10 1.80000 1.80981
echo ontime_gate 7 1.236979e-10 1.80000 1.80957
echo ontime_gate 7 1.302083e-10 1.80000 1.80924
echo ontime_gate 7 1.367188e-10 1.80000 1.80882
echo ontime_gate 7 1.432292e-10 1.80000 1.80831
echo ontime_gate 7 1.497396e-10 1.80000 1.80773
echo ontime_gate 7 1.562500e-10 1.80000 1.80707
echo ontime_gate 7 1.627604e-10 1.80000 1.80634
echo ontime_gate 7 1.692708e-10 1.80000 1.80556
echo ontime_gate 7 1.757812e-10 1.80000 1.80471
echo ontime_gate 7 1.822917e-10 1.80000 1.80383
echo ontime_gate 7 1.888021e-10 1.76016 1.80290
echo ontime_gate 7 1.953125e-10 1.46719 1.80195
echo ontime_gate 7 2.018229e-10 1.17422 1.80098
echo ontime_gate 7 2.083333e-10 0.88125 1.80000
echo ontime_gate 7 2.148438e-10 0.58828 1.79902
echo ontime_gate 7 2.213542e-10 0.29531 1.79805
echo ontime_gate 7 2.278646e-10 0.00234 1.79710
echo ontime_gate 7 2.343750e-10 0.00000 1.79617
echo ontime_gate 7 2.408854e-10 0.00000 1.79529
echo ontime_gate 7 2.473958e-10 0.00000 1.79444
echo ontime_gate 7 2.539062e-10 0.00000 1.79366
echo ontime_gate 7 2.604167e-10 0.00000 1.79293
echo ontime_gate 7 2.669271e-10 0.00000 1.79227
echo ontime_gate 7 2.734375e-10 0.00000 1.79169
echo ontime_gate 7 2.799479e-10 0.00000 1.79118
echo ontime_gate 7 2.864583e-10 0.00000 1.79076
echo ontime_gate 7 2.929687e-10 0.00000 1.79043
echo ontime_gate 7 2.994792e-10 0.00000 1.79019
echo ontime_gate 7 3.059896e-10 0.00000 1.79005
echo ontime_gate 7 3.125000e-10 0.00000 1.79000
echo ontime_gate 7 3.190104e-10 0.00000 1.79005
echo ontime_gate 7 3.255208e-10 0.00000 1.79019
echo ontime_gate 7 3.320313e-10 0.00000 1.79043
echo ontime_gate 7 3.385417e-10 0.00000 1.79076
echo ontime_gate 7 3.450521e-10 0.00000 1.79118
echo ontime_gate 7 3.515625e-10 0.00000 1.79169
echo ontime_gate 7 3.580729e-10 0.00000 1.79227
echo ontime_gate 7 3.645833e-10 0.00000 1.79293
echo ontime_gate 7 3.710938e-10 0.00000 1.79366
echo ontime_gate 7 3.776042e-10 0.00000 1.79444
echo ontime_gate 7 3.841146e-10 0.00000 1.79529
echo ontime_gate 7 3.906250e-10 0.00000 1.79617
echo ontime_gate 7 3.971354e-10 0.00000 1.79710
echo ontime_gate 7 4.036458e-10 0.00000 1.79805
echo ontime_gate 7 4.101563e-10 0.00000 1.79902
echo ontime_width 7 0.5 47.500
echo ontime_code7_pct = 47.500
.endc
