rdummy a 0 1k
vdummy a 0 {vdd}
.control
op
echo net_rdc 0
echo net_z 1 2.400000e+09 8.600324e+01 1.121565e+02
echo net_z 2 4.800000e+09 7.907482e+01 3.352096e+02
echo net_z 3 7.200000e+09 7.788205e+01 5.322807e+02
echo net_z 4 9.600000e+09 7.747081e+01 7.233322e+02
echo net_z 5 1.200000e+10 7.728155e+01 9.120207e+02
echo net_z 6 1.440000e+10 7.717902e+01 1.099537e+03
echo net_z 7 1.680000e+10 7.711730e+01 1.286385e+03
echo net_z 8 1.920000e+10 7.707728e+01 1.472818e+03
echo net_z 9 2.160000e+10 7.704986e+01 1.658973e+03
echo net_z 10 2.400000e+10 7.703025e+01 1.844935e+03
echo net_h 1 2.400000e+09 3.044383e-01 -3.501253e-01
echo net_h 2 4.800000e+09 4.713803e-02 -1.763792e-01
echo net_h 3 7.200000e+09 1.903011e-02 -1.144298e-01
echo net_h 4 9.600000e+09 1.035128e-02 -8.492533e-02
echo net_h 5 1.200000e+10 6.522953e-03 -6.760085e-02
echo net_h 6 1.440000e+10 4.491903e-03 -5.617898e-02
echo net_h 7 1.680000e+10 3.283498e-03 -4.807288e-02
echo net_h 8 1.920000e+10 2.505679e-03 -4.201791e-02
echo net_h 9 2.160000e+10 1.975342e-03 -3.732125e-02
echo net_h 10 2.400000e+10 1.597451e-03 -3.357107e-02
.endc
