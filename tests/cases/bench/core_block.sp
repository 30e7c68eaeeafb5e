rdummy a 0 1k
vdummy a 0 {vdd}
.control
op
echo core_iv 1.8000 0.0000 0.0000 0.000000e+00
echo core_iv 1.8000 0.0000 0.1125 0.000000e+00
echo core_iv 1.8000 0.0000 0.2250 0.000000e+00
echo core_iv 1.8000 0.0000 0.3375 0.000000e+00
echo core_iv 1.8000 0.0000 0.4500 0.000000e+00
echo core_iv 1.8000 0.0000 0.5625 0.000000e+00
echo core_iv 1.8000 0.0000 0.6750 0.000000e+00
echo core_iv 1.8000 0.0000 0.7875 0.000000e+00
echo core_iv 1.8000 0.0000 0.9000 0.000000e+00
echo core_iv 1.8000 0.0000 1.0125 0.000000e+00
echo core_iv 1.8000 0.0000 1.1250 0.000000e+00
echo core_iv 1.8000 0.0000 1.2375 0.000000e+00
echo core_iv 1.8000 0.0000 1.3500 0.000000e+00
echo core_iv 1.8000 0.0000 1.4625 0.000000e+00
echo core_iv 1.8000 0.0000 1.5750 0.000000e+00
echo core_iv 1.8000 0.0000 1.6875 0.000000e+00
echo core_iv 1.8000 0.0000 1.8000 0.000000e+00
echo core_iv 1.8000 0.0000 1.9125 0.000000e+00
echo core_iv 1.8000 0.0000 2.0250 0.000000e+00
echo core_iv 1.8000 0.0000 2.1375 0.000000e+00
echo core_iv 1.8000 0.0000 2.2500 0.000000e+00
echo core_iv 1.8000 0.0000 2.3625 0.000000e+00
echo core_iv 1.8000 0.0000 2.4750 0.000000e+00
echo core_iv 1.8000 0.0000 2.5875 0.000000e+00
echo core_iv 1.8000 0.0000 2.7000 0.000000e+00
echo core_iv 1.8000 0.0000 2.8125 0.000000e+00
echo core_iv 1.8000 0.0000 2.9250 0.000000e+00
echo core_iv 1.8000 0.0000 3.0375 0.000000e+00
echo core_iv 1.8000 0.0000 3.1500 0.000000e+00
echo core_iv 1.8000 0.0000 3.2625 0.000000e+00
echo core_iv 1.8000 0.0000 3.3750 0.000000e+00
echo core_iv 1.8000 0.0000 3.4875 0.000000e+00
echo core_iv 1.8000 0.0000 3.6000 0.000000e+00
echo core_iv 1.8000 0.1500 0.0000 0.000000e+00
echo core_iv 1.8000 0.1500 0.1125 3.091682e-05
echo core_iv 1.8000 0.1500 0.2250 5.993299e-05
echo core_iv 1.8000 0.1500 0.3375 8.558819e-05
echo core_iv 1.8000 0.1500 0.4500 1.071023e-04
echo core_iv 1.8000 0.1500 0.5625 1.243573e-04
echo core_iv 1.8000 0.1500 0.6750 1.377082e-04
echo core_iv 1.8000 0.1500 0.7875 1.477542e-04
echo core_iv 1.8000 0.1500 0.9000 1.551559e-04
echo core_iv 1.8000 0.1500 1.0125 1.605250e-04
echo core_iv 1.8000 0.1500 1.1250 1.643760e-04
echo core_iv 1.8000 0.1500 1.2375 1.671158e-04
echo core_iv 1.8000 0.1500 1.3500 1.690537e-04
echo core_iv 1.8000 0.1500 1.4625 1.704189e-04
echo core_iv 1.8000 0.1500 1.5750 1.713777e-04
echo core_iv 1.8000 0.1500 1.6875 1.720499e-04
echo core_iv 1.8000 0.1500 1.8000 1.725204e-04
echo core_iv 1.8000 0.1500 1.9125 1.728494e-04
echo core_iv 1.8000 0.1500 2.0250 1.730794e-04
echo core_iv 1.8000 0.1500 2.1375 1.732399e-04
echo core_iv 1.8000 0.1500 2.2500 1.733521e-04
echo core_iv 1.8000 0.1500 2.3625 1.734303e-04
echo core_iv 1.8000 0.1500 2.4750 1.734850e-04
echo core_iv 1.8000 0.1500 2.5875 1.735231e-04
echo core_iv 1.8000 0.1500 2.7000 1.735497e-04
echo core_iv 1.8000 0.1500 2.8125 1.735683e-04
echo core_iv 1.8000 0.1500 2.9250 1.735812e-04
echo core_iv 1.8000 0.1500 3.0375 1.735903e-04
echo core_iv 1.8000 0.1500 3.1500 1.735966e-04
echo core_iv 1.8000 0.1500 3.2625 1.736010e-04
echo core_iv 1.8000 0.1500 3.3750 1.736040e-04
echo core_iv 1.8000 0.1500 3.4875 1.736062e-04
echo core_iv 1.8000 0.1500 3.6000 1.736077e-04
echo core_iv 1.8000 0.3000 0.0000 0.000000e+00
echo core_iv 1.8000 0.3000 0.1125 1.236673e-04
echo core_iv 1.8000 0.3000 0.2250 2.397320e-04
echo core_iv 1.8000 0.3000 0.3375 3.423528e-04
echo core_iv 1.8000 0.3000 0.4500 4.284092e-04
echo core_iv 1.8000 0.3000 0.5625 4.974291e-04
echo core_iv 1.8000 0.3000 0.6750 5.508327e-04
echo core_iv 1.8000 0.3000 0.7875 5.910167e-04
echo core_iv 1.8000 0.3000 0.9000 6.206234e-04
echo core_iv 1.8000 0.3000 1.0125 6.421002e-04
echo core_iv 1.8000 0.3000 1.1250 6.575042e-04
echo core_iv 1.8000 0.3000 1.2375 6.684632e-04
echo core_iv 1.8000 0.3000 1.3500 6.762148e-04
echo core_iv 1.8000 0.3000 1.4625 6.816754e-04
echo core_iv 1.8000 0.3000 1.5750 6.855110e-04
echo core_iv 1.8000 0.3000 1.6875 6.881996e-04
echo core_iv 1.8000 0.3000 1.8000 6.900816e-04
echo core_iv 1.8000 0.3000 1.9125 6.913977e-04
echo core_iv 1.8000 0.3000 2.0250 6.923174e-04
echo core_iv 1.8000 0.3000 2.1375 6.929598e-04
echo core_iv 1.8000 0.3000 2.2500 6.934083e-04
echo core_iv 1.8000 0.3000 2.3625 6.937214e-04
echo core_iv 1.8000 0.3000 2.4750 6.939399e-04
echo core_iv 1.8000 0.3000 2.5875 6.940924e-04
echo core_iv 1.8000 0.3000 2.7000 6.941988e-04
echo core_iv 1.8000 0.3000 2.8125 6.942731e-04
echo core_iv 1.8000 0.3000 2.9250 6.943249e-04
echo core_iv 1.8000 0.3000 3.0375 6.943610e-04
echo core_iv 1.8000 0.3000 3.1500 6.943862e-04
echo core_iv 1.8000 0.3000 3.2625 6.944038e-04
echo core_iv 1.8000 0.3000 3.3750 6.944161e-04
echo core_iv 1.8000 0.3000 3.4875 6.944247e-04
echo core_iv 1.8000 0.3000 3.6000 6.944307e-04
echo core_iv 1.8000 0.4500 0.0000 0.000000e+00
echo core_iv 1.8000 0.4500 0.1125 2.782514e-04
echo core_iv 1.8000 0.4500 0.2250 5.393969e-04
echo core_iv 1.8000 0.4500 0.3375 7.702937e-04
echo core_iv 1.8000 0.4500 0.4500 9.639208e-04
echo core_iv 1.8000 0.4500 0.5625 1.119215e-03
echo core_iv 1.8000 0.4500 0.6750 1.239374e-03
echo core_iv 1.8000 0.4500 0.7875 1.329788e-03
echo core_iv 1.8000 0.4500 0.9000 1.396403e-03
echo core_iv 1.8000 0.4500 1.0125 1.444725e-03
echo core_iv 1.8000 0.4500 1.1250 1.479384e-03
echo core_iv 1.8000 0.4500 1.2375 1.504042e-03
echo core_iv 1.8000 0.4500 1.3500 1.521483e-03
echo core_iv 1.8000 0.4500 1.4625 1.533770e-03
echo core_iv 1.8000 0.4500 1.5750 1.542400e-03
echo core_iv 1.8000 0.4500 1.6875 1.548449e-03
echo core_iv 1.8000 0.4500 1.8000 1.552684e-03
echo core_iv 1.8000 0.4500 1.9125 1.555645e-03
echo core_iv 1.8000 0.4500 2.0250 1.557714e-03
echo core_iv 1.8000 0.4500 2.1375 1.559160e-03
echo core_iv 1.8000 0.4500 2.2500 1.560169e-03
echo core_iv 1.8000 0.4500 2.3625 1.560873e-03
echo core_iv 1.8000 0.4500 2.4750 1.561365e-03
echo core_iv 1.8000 0.4500 2.5875 1.561708e-03
echo core_iv 1.8000 0.4500 2.7000 1.561947e-03
echo core_iv 1.8000 0.4500 2.8125 1.562114e-03
echo core_iv 1.8000 0.4500 2.9250 1.562231e-03
echo core_iv 1.8000 0.4500 3.0375 1.562312e-03
echo core_iv 1.8000 0.4500 3.1500 1.562369e-03
echo core_iv 1.8000 0.4500 3.2625 1.562409e-03
echo core_iv 1.8000 0.4500 3.3750 1.562436e-03
echo core_iv 1.8000 0.4500 3.4875 1.562456e-03
echo core_iv 1.8000 0.4500 3.6000 1.562469e-03
echo core_iv 1.8000 0.6000 0.0000 0.000000e+00
echo core_iv 1.8000 0.6000 0.1125 4.946691e-04
echo core_iv 1.8000 0.6000 0.2250 9.589279e-04
echo core_iv 1.8000 0.6000 0.3375 1.369411e-03
echo core_iv 1.8000 0.6000 0.4500 1.713637e-03
echo core_iv 1.8000 0.6000 0.5625 1.989716e-03
echo core_iv 1.8000 0.6000 0.6750 2.203331e-03
echo core_iv 1.8000 0.6000 0.7875 2.364067e-03
echo core_iv 1.8000 0.6000 0.9000 2.482494e-03
echo core_iv 1.8000 0.6000 1.0125 2.568401e-03
echo core_iv 1.8000 0.6000 1.1250 2.630017e-03
echo core_iv 1.8000 0.6000 1.2375 2.673853e-03
echo core_iv 1.8000 0.6000 1.3500 2.704859e-03
echo core_iv 1.8000 0.6000 1.4625 2.726702e-03
echo core_iv 1.8000 0.6000 1.5750 2.742044e-03
echo core_iv 1.8000 0.6000 1.6875 2.752798e-03
echo core_iv 1.8000 0.6000 1.8000 2.760327e-03
echo core_iv 1.8000 0.6000 1.9125 2.765591e-03
echo core_iv 1.8000 0.6000 2.0250 2.769270e-03
echo core_iv 1.8000 0.6000 2.1375 2.771839e-03
echo core_iv 1.8000 0.6000 2.2500 2.773633e-03
echo core_iv 1.8000 0.6000 2.3625 2.774886e-03
echo core_iv 1.8000 0.6000 2.4750 2.775760e-03
echo core_iv 1.8000 0.6000 2.5875 2.776370e-03
echo core_iv 1.8000 0.6000 2.7000 2.776795e-03
echo core_iv 1.8000 0.6000 2.8125 2.777092e-03
echo core_iv 1.8000 0.6000 2.9250 2.777299e-03
echo core_iv 1.8000 0.6000 3.0375 2.777444e-03
echo core_iv 1.8000 0.6000 3.1500 2.777545e-03
echo core_iv 1.8000 0.6000 3.2625 2.777615e-03
echo core_iv 1.8000 0.6000 3.3750 2.777664e-03
echo core_iv 1.8000 0.6000 3.4875 2.777699e-03
echo core_iv 1.8000 0.6000 3.6000 2.777723e-03
echo core_iv 1.8000 0.7500 0.0000 0.000000e+00
echo core_iv 1.8000 0.7500 0.1125 7.729204e-04
echo core_iv 1.8000 0.7500 0.2250 1.498325e-03
echo core_iv 1.8000 0.7500 0.3375 2.139705e-03
echo core_iv 1.8000 0.7500 0.4500 2.677558e-03
echo core_iv 1.8000 0.7500 0.5625 3.108932e-03
echo core_iv 1.8000 0.7500 0.6750 3.442704e-03
echo core_iv 1.8000 0.7500 0.7875 3.693855e-03
echo core_iv 1.8000 0.7500 0.9000 3.878896e-03
echo core_iv 1.8000 0.7500 1.0125 4.013126e-03
echo core_iv 1.8000 0.7500 1.1250 4.109401e-03
echo core_iv 1.8000 0.7500 1.2375 4.177895e-03
echo core_iv 1.8000 0.7500 1.3500 4.226343e-03
echo core_iv 1.8000 0.7500 1.4625 4.260471e-03
echo core_iv 1.8000 0.7500 1.5750 4.284444e-03
echo core_iv 1.8000 0.7500 1.6875 4.301248e-03
echo core_iv 1.8000 0.7500 1.8000 4.313010e-03
echo core_iv 1.8000 0.7500 1.9125 4.321236e-03
echo core_iv 1.8000 0.7500 2.0250 4.326984e-03
echo core_iv 1.8000 0.7500 2.1375 4.330999e-03
echo core_iv 1.8000 0.7500 2.2500 4.333802e-03
echo core_iv 1.8000 0.7500 2.3625 4.335759e-03
echo core_iv 1.8000 0.7500 2.4750 4.337124e-03
echo core_iv 1.8000 0.7500 2.5875 4.338077e-03
echo core_iv 1.8000 0.7500 2.7000 4.338743e-03
echo core_iv 1.8000 0.7500 2.8125 4.339207e-03
echo core_iv 1.8000 0.7500 2.9250 4.339530e-03
echo core_iv 1.8000 0.7500 3.0375 4.339756e-03
echo core_iv 1.8000 0.7500 3.1500 4.339914e-03
echo core_iv 1.8000 0.7500 3.2625 4.340024e-03
echo core_iv 1.8000 0.7500 3.3750 4.340101e-03
echo core_iv 1.8000 0.7500 3.4875 4.340154e-03
echo core_iv 1.8000 0.7500 3.6000 4.340192e-03
echo core_iv 1.8000 0.9000 0.0000 0.000000e+00
echo core_iv 1.8000 0.9000 0.1125 1.113005e-03
echo core_iv 1.8000 0.9000 0.2250 2.157588e-03
echo core_iv 1.8000 0.9000 0.3375 3.081175e-03
echo core_iv 1.8000 0.9000 0.4500 3.855683e-03
echo core_iv 1.8000 0.9000 0.5625 4.476862e-03
echo core_iv 1.8000 0.9000 0.6750 4.957494e-03
echo core_iv 1.8000 0.9000 0.7875 5.319151e-03
echo core_iv 1.8000 0.9000 0.9000 5.585611e-03
echo core_iv 1.8000 0.9000 1.0125 5.778901e-03
echo core_iv 1.8000 0.9000 1.1250 5.917538e-03
echo core_iv 1.8000 0.9000 1.2375 6.016169e-03
echo core_iv 1.8000 0.9000 1.3500 6.085934e-03
echo core_iv 1.8000 0.9000 1.4625 6.135079e-03
echo core_iv 1.8000 0.9000 1.5750 6.169599e-03
echo core_iv 1.8000 0.9000 1.6875 6.193797e-03
echo core_iv 1.8000 0.9000 1.8000 6.210735e-03
echo core_iv 1.8000 0.9000 1.9125 6.222580e-03
echo core_iv 1.8000 0.9000 2.0250 6.230857e-03
echo core_iv 1.8000 0.9000 2.1375 6.236638e-03
echo core_iv 1.8000 0.9000 2.2500 6.240675e-03
echo core_iv 1.8000 0.9000 2.3625 6.243492e-03
echo core_iv 1.8000 0.9000 2.4750 6.245459e-03
echo core_iv 1.8000 0.9000 2.5875 6.246832e-03
echo core_iv 1.8000 0.9000 2.7000 6.247789e-03
echo core_iv 1.8000 0.9000 2.8125 6.248458e-03
echo core_iv 1.8000 0.9000 2.9250 6.248924e-03
echo core_iv 1.8000 0.9000 3.0375 6.249249e-03
echo core_iv 1.8000 0.9000 3.1500 6.249476e-03
echo core_iv 1.8000 0.9000 3.2625 6.249635e-03
echo core_iv 1.8000 0.9000 3.3750 6.249745e-03
echo core_iv 1.8000 0.9000 3.4875 6.249822e-03
echo core_iv 1.8000 0.9000 3.6000 6.249876e-03
echo core_iv 1.8000 1.0500 0.0000 0.000000e+00
echo core_iv 1.8000 1.0500 0.1125 1.514924e-03
echo core_iv 1.8000 1.0500 0.2250 2.936717e-03
echo core_iv 1.8000 1.0500 0.3375 4.193821e-03
echo core_iv 1.8000 1.0500 0.4500 5.248013e-03
echo core_iv 1.8000 1.0500 0.5625 6.093506e-03
echo core_iv 1.8000 1.0500 0.6750 6.747701e-03
echo core_iv 1.8000 1.0500 0.7875 7.239955e-03
echo core_iv 1.8000 1.0500 0.9000 7.602637e-03
echo core_iv 1.8000 1.0500 1.0125 7.865727e-03
echo core_iv 1.8000 1.0500 1.1250 8.054426e-03
echo core_iv 1.8000 1.0500 1.2375 8.188674e-03
echo core_iv 1.8000 1.0500 1.3500 8.283632e-03
echo core_iv 1.8000 1.0500 1.4625 8.350524e-03
echo core_iv 1.8000 1.0500 1.5750 8.397509e-03
echo core_iv 1.8000 1.0500 1.6875 8.430445e-03
echo core_iv 1.8000 1.0500 1.8000 8.453500e-03
echo core_iv 1.8000 1.0500 1.9125 8.469622e-03
echo core_iv 1.8000 1.0500 2.0250 8.480888e-03
echo core_iv 1.8000 1.0500 2.1375 8.488757e-03
echo core_iv 1.8000 1.0500 2.2500 8.494252e-03
echo core_iv 1.8000 1.0500 2.3625 8.498087e-03
echo core_iv 1.8000 1.0500 2.4750 8.500764e-03
echo core_iv 1.8000 1.0500 2.5875 8.502632e-03
echo core_iv 1.8000 1.0500 2.7000 8.503935e-03
echo core_iv 1.8000 1.0500 2.8125 8.504845e-03
echo core_iv 1.8000 1.0500 2.9250 8.505480e-03
echo core_iv 1.8000 1.0500 3.0375 8.505922e-03
echo core_iv 1.8000 1.0500 3.1500 8.506231e-03
echo core_iv 1.8000 1.0500 3.2625 8.506447e-03
echo core_iv 1.8000 1.0500 3.3750 8.506597e-03
echo core_iv 1.8000 1.0500 3.4875 8.506702e-03
echo core_iv 1.8000 1.0500 3.6000 8.506776e-03
echo core_iv 1.8000 1.2000 0.0000 0.000000e+00
echo core_iv 1.8000 1.2000 0.1125 1.978676e-03
echo core_iv 1.8000 1.2000 0.2250 3.835711e-03
echo core_iv 1.8000 1.2000 0.3375 5.477644e-03
echo core_iv 1.8000 1.2000 0.4500 6.854548e-03
echo core_iv 1.8000 1.2000 0.5625 7.958865e-03
echo core_iv 1.8000 1.2000 0.6750 8.813323e-03
echo core_iv 1.8000 1.2000 0.7875 9.456268e-03
echo core_iv 1.8000 1.2000 0.9000 9.929975e-03
echo core_iv 1.8000 1.2000 1.0125 1.027360e-02
echo core_iv 1.8000 1.2000 1.1250 1.052007e-02
echo core_iv 1.8000 1.2000 1.2375 1.069541e-02
echo core_iv 1.8000 1.2000 1.3500 1.081944e-02
echo core_iv 1.8000 1.2000 1.4625 1.090681e-02
echo core_iv 1.8000 1.2000 1.5750 1.096818e-02
echo core_iv 1.8000 1.2000 1.6875 1.101119e-02
echo core_iv 1.8000 1.2000 1.8000 1.104131e-02
echo core_iv 1.8000 1.2000 1.9125 1.106236e-02
echo core_iv 1.8000 1.2000 2.0250 1.107708e-02
echo core_iv 1.8000 1.2000 2.1375 1.108736e-02
echo core_iv 1.8000 1.2000 2.2500 1.109453e-02
echo core_iv 1.8000 1.2000 2.3625 1.109954e-02
echo core_iv 1.8000 1.2000 2.4750 1.110304e-02
echo core_iv 1.8000 1.2000 2.5875 1.110548e-02
echo core_iv 1.8000 1.2000 2.7000 1.110718e-02
echo core_iv 1.8000 1.2000 2.8125 1.110837e-02
echo core_iv 1.8000 1.2000 2.9250 1.110920e-02
echo core_iv 1.8000 1.2000 3.0375 1.110978e-02
echo core_iv 1.8000 1.2000 3.1500 1.111018e-02
echo core_iv 1.8000 1.2000 3.2625 1.111046e-02
echo core_iv 1.8000 1.2000 3.3750 1.111066e-02
echo core_iv 1.8000 1.2000 3.4875 1.111079e-02
echo core_iv 1.8000 1.2000 3.6000 1.111089e-02
echo core_iv 1.8000 1.3500 0.0000 0.000000e+00
echo core_iv 1.8000 1.3500 0.1125 2.504262e-03
echo core_iv 1.8000 1.3500 0.2250 4.854572e-03
echo core_iv 1.8000 1.3500 0.3375 6.932643e-03
echo core_iv 1.8000 1.3500 0.4500 8.675287e-03
echo core_iv 1.8000 1.3500 0.5625 1.007294e-02
echo core_iv 1.8000 1.3500 0.6750 1.115436e-02
echo core_iv 1.8000 1.3500 0.7875 1.196809e-02
echo core_iv 1.8000 1.3500 0.9000 1.256762e-02
echo core_iv 1.8000 1.3500 1.0125 1.300253e-02
echo core_iv 1.8000 1.3500 1.1250 1.331446e-02
echo core_iv 1.8000 1.3500 1.2375 1.353638e-02
echo core_iv 1.8000 1.3500 1.3500 1.369335e-02
echo core_iv 1.8000 1.3500 1.4625 1.380393e-02
echo core_iv 1.8000 1.3500 1.5750 1.388160e-02
echo core_iv 1.8000 1.3500 1.6875 1.393604e-02
echo core_iv 1.8000 1.3500 1.8000 1.397415e-02
echo core_iv 1.8000 1.3500 1.9125 1.400080e-02
echo core_iv 1.8000 1.3500 2.0250 1.401943e-02
echo core_iv 1.8000 1.3500 2.1375 1.403244e-02
echo core_iv 1.8000 1.3500 2.2500 1.404152e-02
echo core_iv 1.8000 1.3500 2.3625 1.404786e-02
echo core_iv 1.8000 1.3500 2.4750 1.405228e-02
echo core_iv 1.8000 1.3500 2.5875 1.405537e-02
echo core_iv 1.8000 1.3500 2.7000 1.405753e-02
echo core_iv 1.8000 1.3500 2.8125 1.405903e-02
echo core_iv 1.8000 1.3500 2.9250 1.406008e-02
echo core_iv 1.8000 1.3500 3.0375 1.406081e-02
echo core_iv 1.8000 1.3500 3.1500 1.406132e-02
echo core_iv 1.8000 1.3500 3.2625 1.406168e-02
echo core_iv 1.8000 1.3500 3.3750 1.406193e-02
echo core_iv 1.8000 1.3500 3.4875 1.406210e-02
echo core_iv 1.8000 1.3500 3.6000 1.406222e-02
echo core_iv 1.8000 1.5000 0.0000 0.000000e+00
echo core_iv 1.8000 1.5000 0.1125 3.091682e-03
echo core_iv 1.8000 1.5000 0.2250 5.993299e-03
echo core_iv 1.8000 1.5000 0.3375 8.558819e-03
echo core_iv 1.8000 1.5000 0.4500 1.071023e-02
echo core_iv 1.8000 1.5000 0.5625 1.243573e-02
echo core_iv 1.8000 1.5000 0.6750 1.377082e-02
echo core_iv 1.8000 1.5000 0.7875 1.477542e-02
echo core_iv 1.8000 1.5000 0.9000 1.551559e-02
echo core_iv 1.8000 1.5000 1.0125 1.605250e-02
echo core_iv 1.8000 1.5000 1.1250 1.643760e-02
echo core_iv 1.8000 1.5000 1.2375 1.671158e-02
echo core_iv 1.8000 1.5000 1.3500 1.690537e-02
echo core_iv 1.8000 1.5000 1.4625 1.704189e-02
echo core_iv 1.8000 1.5000 1.5750 1.713777e-02
echo core_iv 1.8000 1.5000 1.6875 1.720499e-02
echo core_iv 1.8000 1.5000 1.8000 1.725204e-02
echo core_iv 1.8000 1.5000 1.9125 1.728494e-02
echo core_iv 1.8000 1.5000 2.0250 1.730794e-02
echo core_iv 1.8000 1.5000 2.1375 1.732399e-02
echo core_iv 1.8000 1.5000 2.2500 1.733521e-02
echo core_iv 1.8000 1.5000 2.3625 1.734303e-02
echo core_iv 1.8000 1.5000 2.4750 1.734850e-02
echo core_iv 1.8000 1.5000 2.5875 1.735231e-02
echo core_iv 1.8000 1.5000 2.7000 1.735497e-02
echo core_iv 1.8000 1.5000 2.8125 1.735683e-02
echo core_iv 1.8000 1.5000 2.9250 1.735812e-02
echo core_iv 1.8000 1.5000 3.0375 1.735903e-02
echo core_iv 1.8000 1.5000 3.1500 1.735966e-02
echo core_iv 1.8000 1.5000 3.2625 1.736010e-02
echo core_iv 1.8000 1.5000 3.3750 1.736040e-02
echo core_iv 1.8000 1.5000 3.4875 1.736062e-02
echo core_iv 1.8000 1.5000 3.6000 1.736077e-02
echo core_iv 1.8000 1.6500 0.0000 0.000000e+00
echo core_iv 1.8000 1.6500 0.1125 3.740935e-03
echo core_iv 1.8000 1.6500 0.2250 7.251892e-03
echo core_iv 1.8000 1.6500 0.3375 1.035617e-02
echo core_iv 1.8000 1.6500 0.4500 1.295938e-02
echo core_iv 1.8000 1.6500 0.5625 1.504723e-02
echo core_iv 1.8000 1.6500 0.6750 1.666269e-02
echo core_iv 1.8000 1.6500 0.7875 1.787826e-02
echo core_iv 1.8000 1.6500 0.9000 1.877386e-02
echo core_iv 1.8000 1.6500 1.0125 1.942353e-02
echo core_iv 1.8000 1.6500 1.1250 1.988950e-02
echo core_iv 1.8000 1.6500 1.2375 2.022101e-02
echo core_iv 1.8000 1.6500 1.3500 2.045550e-02
echo core_iv 1.8000 1.6500 1.4625 2.062068e-02
echo core_iv 1.8000 1.6500 1.5750 2.073671e-02
echo core_iv 1.8000 1.6500 1.6875 2.081804e-02
echo core_iv 1.8000 1.6500 1.8000 2.087497e-02
echo core_iv 1.8000 1.6500 1.9125 2.091478e-02
echo core_iv 1.8000 1.6500 2.0250 2.094260e-02
echo core_iv 1.8000 1.6500 2.1375 2.096203e-02
echo core_iv 1.8000 1.6500 2.2500 2.097560e-02
echo core_iv 1.8000 1.6500 2.3625 2.098507e-02
echo core_iv 1.8000 1.6500 2.4750 2.099168e-02
echo core_iv 1.8000 1.6500 2.5875 2.099630e-02
echo core_iv 1.8000 1.6500 2.7000 2.099951e-02
echo core_iv 1.8000 1.6500 2.8125 2.100176e-02
echo core_iv 1.8000 1.6500 2.9250 2.100333e-02
echo core_iv 1.8000 1.6500 3.0375 2.100442e-02
echo core_iv 1.8000 1.6500 3.1500 2.100518e-02
echo core_iv 1.8000 1.6500 3.2625 2.100572e-02
echo core_iv 1.8000 1.6500 3.3750 2.100609e-02
echo core_iv 1.8000 1.6500 3.4875 2.100635e-02
echo core_iv 1.8000 1.6500 3.6000 2.100653e-02
echo core_iv 1.8000 1.8000 0.0000 0.000000e+00
echo core_iv 1.8000 1.8000 0.1125 4.452022e-03
echo core_iv 1.8000 1.8000 0.2250 8.630351e-03
echo core_iv 1.8000 1.8000 0.3375 1.232470e-02
echo core_iv 1.8000 1.8000 0.4500 1.542273e-02
echo core_iv 1.8000 1.8000 0.5625 1.790745e-02
echo core_iv 1.8000 1.8000 0.6750 1.982998e-02
echo core_iv 1.8000 1.8000 0.7875 2.127660e-02
echo core_iv 1.8000 1.8000 0.9000 2.234244e-02
echo core_iv 1.8000 1.8000 1.0125 2.311561e-02
echo core_iv 1.8000 1.8000 1.1250 2.367015e-02
echo core_iv 1.8000 1.8000 1.2375 2.406467e-02
echo core_iv 1.8000 1.8000 1.3500 2.434373e-02
echo core_iv 1.8000 1.8000 1.4625 2.454031e-02
echo core_iv 1.8000 1.8000 1.5750 2.467839e-02
echo core_iv 1.8000 1.8000 1.6875 2.477519e-02
echo core_iv 1.8000 1.8000 1.8000 2.484294e-02
echo core_iv 1.8000 1.8000 1.9125 2.489032e-02
echo core_iv 1.8000 1.8000 2.0250 2.492343e-02
echo core_iv 1.8000 1.8000 2.1375 2.494655e-02
echo core_iv 1.8000 1.8000 2.2500 2.496270e-02
echo core_iv 1.8000 1.8000 2.3625 2.497397e-02
echo core_iv 1.8000 1.8000 2.4750 2.498184e-02
echo core_iv 1.8000 1.8000 2.5875 2.498733e-02
echo core_iv 1.8000 1.8000 2.7000 2.499116e-02
echo core_iv 1.8000 1.8000 2.8125 2.499383e-02
echo core_iv 1.8000 1.8000 2.9250 2.499570e-02
echo core_iv 1.8000 1.8000 3.0375 2.499700e-02
echo core_iv 1.8000 1.8000 3.1500 2.499790e-02
echo core_iv 1.8000 1.8000 3.2625 2.499854e-02
echo core_iv 1.8000 1.8000 3.3750 2.499898e-02
echo core_iv 1.8000 1.8000 3.4875 2.499929e-02
echo core_iv 1.8000 1.8000 3.6000 2.499950e-02
echo core_iv 1.6000 0.0000 0.0000 0.000000e+00
echo core_iv 1.6000 0.0000 0.1125 0.000000e+00
echo core_iv 1.6000 0.0000 0.2250 0.000000e+00
echo core_iv 1.6000 0.0000 0.3375 0.000000e+00
echo core_iv 1.6000 0.0000 0.4500 0.000000e+00
echo core_iv 1.6000 0.0000 0.5625 0.000000e+00
echo core_iv 1.6000 0.0000 0.6750 0.000000e+00
echo core_iv 1.6000 0.0000 0.7875 0.000000e+00
echo core_iv 1.6000 0.0000 0.9000 0.000000e+00
echo core_iv 1.6000 0.0000 1.0125 0.000000e+00
echo core_iv 1.6000 0.0000 1.1250 0.000000e+00
echo core_iv 1.6000 0.0000 1.2375 0.000000e+00
echo core_iv 1.6000 0.0000 1.3500 0.000000e+00
echo core_iv 1.6000 0.0000 1.4625 0.000000e+00
echo core_iv 1.6000 0.0000 1.5750 0.000000e+00
echo core_iv 1.6000 0.0000 1.6875 0.000000e+00
echo core_iv 1.6000 0.0000 1.8000 0.000000e+00
echo core_iv 1.6000 0.0000 1.9125 0.000000e+00
echo core_iv 1.6000 0.0000 2.0250 0.000000e+00
echo core_iv 1.6000 0.0000 2.1375 0.000000e+00
echo core_iv 1.6000 0.0000 2.2500 0.000000e+00
echo core_iv 1.6000 0.0000 2.3625 0.000000e+00
echo core_iv 1.6000 0.0000 2.4750 0.000000e+00
echo core_iv 1.6000 0.0000 2.5875 0.000000e+00
echo core_iv 1.6000 0.0000 2.7000 0.000000e+00
echo core_iv 1.6000 0.0000 2.8125 0.000000e+00
echo core_iv 1.6000 0.0000 2.9250 0.000000e+00
echo core_iv 1.6000 0.0000 3.0375 0.000000e+00
echo core_iv 1.6000 0.0000 3.1500 0.000000e+00
echo core_iv 1.6000 0.0000 3.2625 0.000000e+00
echo core_iv 1.6000 0.0000 3.3750 0.000000e+00
echo core_iv 1.6000 0.0000 3.4875 0.000000e+00
echo core_iv 1.6000 0.0000 3.6000 0.000000e+00
echo core_iv 1.6000 0.1500 0.0000 0.000000e+00
echo core_iv 1.6000 0.1500 0.1125 1.855009e-05
echo core_iv 1.6000 0.1500 0.2250 3.595980e-05
echo core_iv 1.6000 0.1500 0.3375 5.135291e-05
echo core_iv 1.6000 0.1500 0.4500 6.426139e-05
echo core_iv 1.6000 0.1500 0.5625 7.461436e-05
echo core_iv 1.6000 0.1500 0.6750 8.262491e-05
echo core_iv 1.6000 0.1500 0.7875 8.865251e-05
echo core_iv 1.6000 0.1500 0.9000 9.309351e-05
echo core_iv 1.6000 0.1500 1.0125 9.631502e-05
echo core_iv 1.6000 0.1500 1.1250 9.862563e-05
echo core_iv 1.6000 0.1500 1.2375 1.002695e-04
echo core_iv 1.6000 0.1500 1.3500 1.014322e-04
echo core_iv 1.6000 0.1500 1.4625 1.022513e-04
echo core_iv 1.6000 0.1500 1.5750 1.028266e-04
echo core_iv 1.6000 0.1500 1.6875 1.032299e-04
echo core_iv 1.6000 0.1500 1.8000 1.035122e-04
echo core_iv 1.6000 0.1500 1.9125 1.037097e-04
echo core_iv 1.6000 0.1500 2.0250 1.038476e-04
echo core_iv 1.6000 0.1500 2.1375 1.039440e-04
echo core_iv 1.6000 0.1500 2.2500 1.040112e-04
echo core_iv 1.6000 0.1500 2.3625 1.040582e-04
echo core_iv 1.6000 0.1500 2.4750 1.040910e-04
echo core_iv 1.6000 0.1500 2.5875 1.041139e-04
echo core_iv 1.6000 0.1500 2.7000 1.041298e-04
echo core_iv 1.6000 0.1500 2.8125 1.041410e-04
echo core_iv 1.6000 0.1500 2.9250 1.041487e-04
echo core_iv 1.6000 0.1500 3.0375 1.041542e-04
echo core_iv 1.6000 0.1500 3.1500 1.041579e-04
echo core_iv 1.6000 0.1500 3.2625 1.041606e-04
echo core_iv 1.6000 0.1500 3.3750 1.041624e-04
echo core_iv 1.6000 0.1500 3.4875 1.041637e-04
echo core_iv 1.6000 0.1500 3.6000 1.041646e-04
echo core_iv 1.6000 0.3000 0.0000 0.000000e+00
echo core_iv 1.6000 0.3000 0.1125 7.420036e-05
echo core_iv 1.6000 0.3000 0.2250 1.438392e-04
echo core_iv 1.6000 0.3000 0.3375 2.054117e-04
echo core_iv 1.6000 0.3000 0.4500 2.570455e-04
echo core_iv 1.6000 0.3000 0.5625 2.984574e-04
echo core_iv 1.6000 0.3000 0.6750 3.304996e-04
echo core_iv 1.6000 0.3000 0.7875 3.546100e-04
echo core_iv 1.6000 0.3000 0.9000 3.723741e-04
echo core_iv 1.6000 0.3000 1.0125 3.852601e-04
echo core_iv 1.6000 0.3000 1.1250 3.945025e-04
echo core_iv 1.6000 0.3000 1.2375 4.010779e-04
echo core_iv 1.6000 0.3000 1.3500 4.057289e-04
echo core_iv 1.6000 0.3000 1.4625 4.090052e-04
echo core_iv 1.6000 0.3000 1.5750 4.113066e-04
echo core_iv 1.6000 0.3000 1.6875 4.129198e-04
echo core_iv 1.6000 0.3000 1.8000 4.140490e-04
echo core_iv 1.6000 0.3000 1.9125 4.148386e-04
echo core_iv 1.6000 0.3000 2.0250 4.153904e-04
echo core_iv 1.6000 0.3000 2.1375 4.157759e-04
echo core_iv 1.6000 0.3000 2.2500 4.160450e-04
echo core_iv 1.6000 0.3000 2.3625 4.162328e-04
echo core_iv 1.6000 0.3000 2.4750 4.163639e-04
echo core_iv 1.6000 0.3000 2.5875 4.164554e-04
echo core_iv 1.6000 0.3000 2.7000 4.165193e-04
echo core_iv 1.6000 0.3000 2.8125 4.165638e-04
echo core_iv 1.6000 0.3000 2.9250 4.165949e-04
echo core_iv 1.6000 0.3000 3.0375 4.166166e-04
echo core_iv 1.6000 0.3000 3.1500 4.166317e-04
echo core_iv 1.6000 0.3000 3.2625 4.166423e-04
echo core_iv 1.6000 0.3000 3.3750 4.166497e-04
echo core_iv 1.6000 0.3000 3.4875 4.166548e-04
echo core_iv 1.6000 0.3000 3.6000 4.166584e-04
echo core_iv 1.6000 0.4500 0.0000 0.000000e+00
echo core_iv 1.6000 0.4500 0.1125 1.669508e-04
echo core_iv 1.6000 0.4500 0.2250 3.236382e-04
echo core_iv 1.6000 0.4500 0.3375 4.621762e-04
echo core_iv 1.6000 0.4500 0.4500 5.783525e-04
echo core_iv 1.6000 0.4500 0.5625 6.715293e-04
echo core_iv 1.6000 0.4500 0.6750 7.436242e-04
echo core_iv 1.6000 0.4500 0.7875 7.978726e-04
echo core_iv 1.6000 0.4500 0.9000 8.378416e-04
echo core_iv 1.6000 0.4500 1.0125 8.668352e-04
echo core_iv 1.6000 0.4500 1.1250 8.876306e-04
echo core_iv 1.6000 0.4500 1.2375 9.024253e-04
echo core_iv 1.6000 0.4500 1.3500 9.128900e-04
echo core_iv 1.6000 0.4500 1.4625 9.202618e-04
echo core_iv 1.6000 0.4500 1.5750 9.254398e-04
echo core_iv 1.6000 0.4500 1.6875 9.290695e-04
echo core_iv 1.6000 0.4500 1.8000 9.316102e-04
echo core_iv 1.6000 0.4500 1.9125 9.333869e-04
echo core_iv 1.6000 0.4500 2.0250 9.346285e-04
echo core_iv 1.6000 0.4500 2.1375 9.354957e-04
echo core_iv 1.6000 0.4500 2.2500 9.361012e-04
echo core_iv 1.6000 0.4500 2.3625 9.365239e-04
echo core_iv 1.6000 0.4500 2.4750 9.368189e-04
echo core_iv 1.6000 0.4500 2.5875 9.370247e-04
echo core_iv 1.6000 0.4500 2.7000 9.371684e-04
echo core_iv 1.6000 0.4500 2.8125 9.372686e-04
echo core_iv 1.6000 0.4500 2.9250 9.373386e-04
echo core_iv 1.6000 0.4500 3.0375 9.373874e-04
echo core_iv 1.6000 0.4500 3.1500 9.374214e-04
echo core_iv 1.6000 0.4500 3.2625 9.374452e-04
echo core_iv 1.6000 0.4500 3.3750 9.374618e-04
echo core_iv 1.6000 0.4500 3.4875 9.374733e-04
echo core_iv 1.6000 0.4500 3.6000 9.374814e-04
echo core_iv 1.6000 0.6000 0.0000 0.000000e+00
echo core_iv 1.6000 0.6000 0.1125 2.968014e-04
echo core_iv 1.6000 0.6000 0.2250 5.753567e-04
echo core_iv 1.6000 0.6000 0.3375 8.216466e-04
echo core_iv 1.6000 0.6000 0.4500 1.028182e-03
echo core_iv 1.6000 0.6000 0.5625 1.193830e-03
echo core_iv 1.6000 0.6000 0.6750 1.321998e-03
echo core_iv 1.6000 0.6000 0.7875 1.418440e-03
echo core_iv 1.6000 0.6000 0.9000 1.489496e-03
echo core_iv 1.6000 0.6000 1.0125 1.541040e-03
echo core_iv 1.6000 0.6000 1.1250 1.578010e-03
echo core_iv 1.6000 0.6000 1.2375 1.604312e-03
echo core_iv 1.6000 0.6000 1.3500 1.622916e-03
echo core_iv 1.6000 0.6000 1.4625 1.636021e-03
echo core_iv 1.6000 0.6000 1.5750 1.645226e-03
echo core_iv 1.6000 0.6000 1.6875 1.651679e-03
echo core_iv 1.6000 0.6000 1.8000 1.656196e-03
echo core_iv 1.6000 0.6000 1.9125 1.659355e-03
echo core_iv 1.6000 0.6000 2.0250 1.661562e-03
echo core_iv 1.6000 0.6000 2.1375 1.663103e-03
echo core_iv 1.6000 0.6000 2.2500 1.664180e-03
echo core_iv 1.6000 0.6000 2.3625 1.664931e-03
echo core_iv 1.6000 0.6000 2.4750 1.665456e-03
echo core_iv 1.6000 0.6000 2.5875 1.665822e-03
echo core_iv 1.6000 0.6000 2.7000 1.666077e-03
echo core_iv 1.6000 0.6000 2.8125 1.666255e-03
echo core_iv 1.6000 0.6000 2.9250 1.666380e-03
echo core_iv 1.6000 0.6000 3.0375 1.666466e-03
echo core_iv 1.6000 0.6000 3.1500 1.666527e-03
echo core_iv 1.6000 0.6000 3.2625 1.666569e-03
echo core_iv 1.6000 0.6000 3.3750 1.666599e-03
echo core_iv 1.6000 0.6000 3.4875 1.666619e-03
echo core_iv 1.6000 0.6000 3.6000 1.666634e-03
echo core_iv 1.6000 0.7500 0.0000 0.000000e+00
echo core_iv 1.6000 0.7500 0.1125 4.637523e-04
echo core_iv 1.6000 0.7500 0.2250 8.989949e-04
echo core_iv 1.6000 0.7500 0.3375 1.283823e-03
echo core_iv 1.6000 0.7500 0.4500 1.606535e-03
echo core_iv 1.6000 0.7500 0.5625 1.865359e-03
echo core_iv 1.6000 0.7500 0.6750 2.065623e-03
echo core_iv 1.6000 0.7500 0.7875 2.216313e-03
echo core_iv 1.6000 0.7500 0.9000 2.327338e-03
echo core_iv 1.6000 0.7500 1.0125 2.407876e-03
echo core_iv 1.6000 0.7500 1.1250 2.465641e-03
echo core_iv 1.6000 0.7500 1.2375 2.506737e-03
echo core_iv 1.6000 0.7500 1.3500 2.535806e-03
echo core_iv 1.6000 0.7500 1.4625 2.556283e-03
echo core_iv 1.6000 0.7500 1.5750 2.570666e-03
echo core_iv 1.6000 0.7500 1.6875 2.580749e-03
echo core_iv 1.6000 0.7500 1.8000 2.587806e-03
echo core_iv 1.6000 0.7500 1.9125 2.592741e-03
echo core_iv 1.6000 0.7500 2.0250 2.596190e-03
echo core_iv 1.6000 0.7500 2.1375 2.598599e-03
echo core_iv 1.6000 0.7500 2.2500 2.600281e-03
echo core_iv 1.6000 0.7500 2.3625 2.601455e-03
echo core_iv 1.6000 0.7500 2.4750 2.602275e-03
echo core_iv 1.6000 0.7500 2.5875 2.602846e-03
echo core_iv 1.6000 0.7500 2.7000 2.603246e-03
echo core_iv 1.6000 0.7500 2.8125 2.603524e-03
echo core_iv 1.6000 0.7500 2.9250 2.603718e-03
echo core_iv 1.6000 0.7500 3.0375 2.603854e-03
echo core_iv 1.6000 0.7500 3.1500 2.603948e-03
echo core_iv 1.6000 0.7500 3.2625 2.604014e-03
echo core_iv 1.6000 0.7500 3.3750 2.604060e-03
echo core_iv 1.6000 0.7500 3.4875 2.604093e-03
echo core_iv 1.6000 0.7500 3.6000 2.604115e-03
echo core_iv 1.6000 0.9000 0.0000 0.000000e+00
echo core_iv 1.6000 0.9000 0.1125 6.678033e-04
echo core_iv 1.6000 0.9000 0.2250 1.294553e-03
echo core_iv 1.6000 0.9000 0.3375 1.848705e-03
echo core_iv 1.6000 0.9000 0.4500 2.313410e-03
echo core_iv 1.6000 0.9000 0.5625 2.686117e-03
echo core_iv 1.6000 0.9000 0.6750 2.974497e-03
echo core_iv 1.6000 0.9000 0.7875 3.191490e-03
echo core_iv 1.6000 0.9000 0.9000 3.351366e-03
echo core_iv 1.6000 0.9000 1.0125 3.467341e-03
echo core_iv 1.6000 0.9000 1.1250 3.550523e-03
echo core_iv 1.6000 0.9000 1.2375 3.609701e-03
echo core_iv 1.6000 0.9000 1.3500 3.651560e-03
echo core_iv 1.6000 0.9000 1.4625 3.681047e-03
echo core_iv 1.6000 0.9000 1.5750 3.701759e-03
echo core_iv 1.6000 0.9000 1.6875 3.716278e-03
echo core_iv 1.6000 0.9000 1.8000 3.726441e-03
echo core_iv 1.6000 0.9000 1.9125 3.733548e-03
echo core_iv 1.6000 0.9000 2.0250 3.738514e-03
echo core_iv 1.6000 0.9000 2.1375 3.741983e-03
echo core_iv 1.6000 0.9000 2.2500 3.744405e-03
echo core_iv 1.6000 0.9000 2.3625 3.746095e-03
echo core_iv 1.6000 0.9000 2.4750 3.747275e-03
echo core_iv 1.6000 0.9000 2.5875 3.748099e-03
echo core_iv 1.6000 0.9000 2.7000 3.748674e-03
echo core_iv 1.6000 0.9000 2.8125 3.749075e-03
echo core_iv 1.6000 0.9000 2.9250 3.749354e-03
echo core_iv 1.6000 0.9000 3.0375 3.749550e-03
echo core_iv 1.6000 0.9000 3.1500 3.749686e-03
echo core_iv 1.6000 0.9000 3.2625 3.749781e-03
echo core_iv 1.6000 0.9000 3.3750 3.749847e-03
echo core_iv 1.6000 0.9000 3.4875 3.749893e-03
echo core_iv 1.6000 0.9000 3.6000 3.749926e-03
echo core_iv 1.6000 1.0500 0.0000 0.000000e+00
echo core_iv 1.6000 1.0500 0.1125 9.089544e-04
echo core_iv 1.6000 1.0500 0.2250 1.762030e-03
echo core_iv 1.6000 1.0500 0.3375 2.516293e-03
echo core_iv 1.6000 1.0500 0.4500 3.148808e-03
echo core_iv 1.6000 1.0500 0.5625 3.656104e-03
echo core_iv 1.6000 1.0500 0.6750 4.048620e-03
echo core_iv 1.6000 1.0500 0.7875 4.343973e-03
echo core_iv 1.6000 1.0500 0.9000 4.561582e-03
echo core_iv 1.6000 1.0500 1.0125 4.719436e-03
echo core_iv 1.6000 1.0500 1.1250 4.832656e-03
echo core_iv 1.6000 1.0500 1.2375 4.913204e-03
echo core_iv 1.6000 1.0500 1.3500 4.970179e-03
echo core_iv 1.6000 1.0500 1.4625 5.010314e-03
echo core_iv 1.6000 1.0500 1.5750 5.038506e-03
echo core_iv 1.6000 1.0500 1.6875 5.058267e-03
echo core_iv 1.6000 1.0500 1.8000 5.072100e-03
echo core_iv 1.6000 1.0500 1.9125 5.081773e-03
echo core_iv 1.6000 1.0500 2.0250 5.088533e-03
echo core_iv 1.6000 1.0500 2.1375 5.093254e-03
echo core_iv 1.6000 1.0500 2.2500 5.096551e-03
echo core_iv 1.6000 1.0500 2.3625 5.098852e-03
echo core_iv 1.6000 1.0500 2.4750 5.100458e-03
echo core_iv 1.6000 1.0500 2.5875 5.101579e-03
echo core_iv 1.6000 1.0500 2.7000 5.102361e-03
echo core_iv 1.6000 1.0500 2.8125 5.102907e-03
echo core_iv 1.6000 1.0500 2.9250 5.103288e-03
echo core_iv 1.6000 1.0500 3.0375 5.103553e-03
echo core_iv 1.6000 1.0500 3.1500 5.103739e-03
echo core_iv 1.6000 1.0500 3.2625 5.103868e-03
echo core_iv 1.6000 1.0500 3.3750 5.103958e-03
echo core_iv 1.6000 1.0500 3.4875 5.104021e-03
echo core_iv 1.6000 1.0500 3.6000 5.104065e-03
echo core_iv 1.6000 1.2000 0.0000 0.000000e+00
echo core_iv 1.6000 1.2000 0.1125 1.187206e-03
echo core_iv 1.6000 1.2000 0.2250 2.301427e-03
echo core_iv 1.6000 1.2000 0.3375 3.286586e-03
echo core_iv 1.6000 1.2000 0.4500 4.112729e-03
echo core_iv 1.6000 1.2000 0.5625 4.775319e-03
echo core_iv 1.6000 1.2000 0.6750 5.287994e-03
echo core_iv 1.6000 1.2000 0.7875 5.673761e-03
echo core_iv 1.6000 1.2000 0.9000 5.957985e-03
echo core_iv 1.6000 1.2000 1.0125 6.164161e-03
echo core_iv 1.6000 1.2000 1.1250 6.312040e-03
echo core_iv 1.6000 1.2000 1.2375 6.417247e-03
echo core_iv 1.6000 1.2000 1.3500 6.491662e-03
echo core_iv 1.6000 1.2000 1.4625 6.544084e-03
echo core_iv 1.6000 1.2000 1.5750 6.580905e-03
echo core_iv 1.6000 1.2000 1.6875 6.606716e-03
echo core_iv 1.6000 1.2000 1.8000 6.624784e-03
echo core_iv 1.6000 1.2000 1.9125 6.637418e-03
echo core_iv 1.6000 1.2000 2.0250 6.646247e-03
echo core_iv 1.6000 1.2000 2.1375 6.652414e-03
echo core_iv 1.6000 1.2000 2.2500 6.656720e-03
echo core_iv 1.6000 1.2000 2.3625 6.659725e-03
echo core_iv 1.6000 1.2000 2.4750 6.661823e-03
echo core_iv 1.6000 1.2000 2.5875 6.663287e-03
echo core_iv 1.6000 1.2000 2.7000 6.664309e-03
echo core_iv 1.6000 1.2000 2.8125 6.665021e-03
echo core_iv 1.6000 1.2000 2.9250 6.665519e-03
echo core_iv 1.6000 1.2000 3.0375 6.665866e-03
echo core_iv 1.6000 1.2000 3.1500 6.666108e-03
echo core_iv 1.6000 1.2000 3.2625 6.666277e-03
echo core_iv 1.6000 1.2000 3.3750 6.666395e-03
echo core_iv 1.6000 1.2000 3.4875 6.666477e-03
echo core_iv 1.6000 1.2000 3.6000 6.666534e-03
echo core_iv 1.6000 1.3500 0.0000 0.000000e+00
echo core_iv 1.6000 1.3500 0.1125 1.502557e-03
echo core_iv 1.6000 1.3500 0.2250 2.912743e-03
echo core_iv 1.6000 1.3500 0.3375 4.159586e-03
echo core_iv 1.6000 1.3500 0.4500 5.205172e-03
echo core_iv 1.6000 1.3500 0.5625 6.043763e-03
echo core_iv 1.6000 1.3500 0.6750 6.692617e-03
echo core_iv 1.6000 1.3500 0.7875 7.180853e-03
echo core_iv 1.6000 1.3500 0.9000 7.540575e-03
echo core_iv 1.6000 1.3500 1.0125 7.801517e-03
echo core_iv 1.6000 1.3500 1.1250 7.988676e-03
echo core_iv 1.6000 1.3500 1.2375 8.121828e-03
echo core_iv 1.6000 1.3500 1.3500 8.216010e-03
echo core_iv 1.6000 1.3500 1.4625 8.282356e-03
echo core_iv 1.6000 1.3500 1.5750 8.328958e-03
echo core_iv 1.6000 1.3500 1.6875 8.361625e-03
echo core_iv 1.6000 1.3500 1.8000 8.384492e-03
echo core_iv 1.6000 1.3500 1.9125 8.400482e-03
echo core_iv 1.6000 1.3500 2.0250 8.411657e-03
echo core_iv 1.6000 1.3500 2.1375 8.419461e-03
echo core_iv 1.6000 1.3500 2.2500 8.424911e-03
echo core_iv 1.6000 1.3500 2.3625 8.428715e-03
echo core_iv 1.6000 1.3500 2.4750 8.431370e-03
echo core_iv 1.6000 1.3500 2.5875 8.433223e-03
echo core_iv 1.6000 1.3500 2.7000 8.434516e-03
echo core_iv 1.6000 1.3500 2.8125 8.435418e-03
echo core_iv 1.6000 1.3500 2.9250 8.436047e-03
echo core_iv 1.6000 1.3500 3.0375 8.436486e-03
echo core_iv 1.6000 1.3500 3.1500 8.436793e-03
echo core_iv 1.6000 1.3500 3.2625 8.437007e-03
echo core_iv 1.6000 1.3500 3.3750 8.437156e-03
echo core_iv 1.6000 1.3500 3.4875 8.437260e-03
echo core_iv 1.6000 1.3500 3.6000 8.437332e-03
echo core_iv 1.6000 1.5000 0.0000 0.000000e+00
echo core_iv 1.6000 1.5000 0.1125 1.855009e-03
echo core_iv 1.6000 1.5000 0.2250 3.595980e-03
echo core_iv 1.6000 1.5000 0.3375 5.135291e-03
echo core_iv 1.6000 1.5000 0.4500 6.426139e-03
echo core_iv 1.6000 1.5000 0.5625 7.461436e-03
echo core_iv 1.6000 1.5000 0.6750 8.262491e-03
echo core_iv 1.6000 1.5000 0.7875 8.865251e-03
echo core_iv 1.6000 1.5000 0.9000 9.309351e-03
echo core_iv 1.6000 1.5000 1.0125 9.631502e-03
echo core_iv 1.6000 1.5000 1.1250 9.862563e-03
echo core_iv 1.6000 1.5000 1.2375 1.002695e-02
echo core_iv 1.6000 1.5000 1.3500 1.014322e-02
echo core_iv 1.6000 1.5000 1.4625 1.022513e-02
echo core_iv 1.6000 1.5000 1.5750 1.028266e-02
echo core_iv 1.6000 1.5000 1.6875 1.032299e-02
echo core_iv 1.6000 1.5000 1.8000 1.035122e-02
echo core_iv 1.6000 1.5000 1.9125 1.037097e-02
echo core_iv 1.6000 1.5000 2.0250 1.038476e-02
echo core_iv 1.6000 1.5000 2.1375 1.039440e-02
echo core_iv 1.6000 1.5000 2.2500 1.040112e-02
echo core_iv 1.6000 1.5000 2.3625 1.040582e-02
echo core_iv 1.6000 1.5000 2.4750 1.040910e-02
echo core_iv 1.6000 1.5000 2.5875 1.041139e-02
echo core_iv 1.6000 1.5000 2.7000 1.041298e-02
echo core_iv 1.6000 1.5000 2.8125 1.041410e-02
echo core_iv 1.6000 1.5000 2.9250 1.041487e-02
echo core_iv 1.6000 1.5000 3.0375 1.041542e-02
echo core_iv 1.6000 1.5000 3.1500 1.041579e-02
echo core_iv 1.6000 1.5000 3.2625 1.041606e-02
echo core_iv 1.6000 1.5000 3.3750 1.041624e-02
echo core_iv 1.6000 1.5000 3.4875 1.041637e-02
echo core_iv 1.6000 1.5000 3.6000 1.041646e-02
echo core_iv 1.6000 1.6500 0.0000 0.000000e+00
echo core_iv 1.6000 1.6500 0.1125 2.244561e-03
echo core_iv 1.6000 1.6500 0.2250 4.351135e-03
echo core_iv 1.6000 1.6500 0.3375 6.213702e-03
echo core_iv 1.6000 1.6500 0.4500 7.775628e-03
echo core_iv 1.6000 1.6500 0.5625 9.028338e-03
echo core_iv 1.6000 1.6500 0.6750 9.997614e-03
echo core_iv 1.6000 1.6500 0.7875 1.072695e-02
echo core_iv 1.6000 1.6500 0.9000 1.126432e-02
echo core_iv 1.6000 1.6500 1.0125 1.165412e-02
echo core_iv 1.6000 1.6500 1.1250 1.193370e-02
echo core_iv 1.6000 1.6500 1.2375 1.213261e-02
echo core_iv 1.6000 1.6500 1.3500 1.227330e-02
echo core_iv 1.6000 1.6500 1.4625 1.237241e-02
echo core_iv 1.6000 1.6500 1.5750 1.244202e-02
echo core_iv 1.6000 1.6500 1.6875 1.249082e-02
echo core_iv 1.6000 1.6500 1.8000 1.252498e-02
echo core_iv 1.6000 1.6500 1.9125 1.254887e-02
echo core_iv 1.6000 1.6500 2.0250 1.256556e-02
echo core_iv 1.6000 1.6500 2.1375 1.257722e-02
echo core_iv 1.6000 1.6500 2.2500 1.258536e-02
echo core_iv 1.6000 1.6500 2.3625 1.259104e-02
echo core_iv 1.6000 1.6500 2.4750 1.259501e-02
echo core_iv 1.6000 1.6500 2.5875 1.259778e-02
echo core_iv 1.6000 1.6500 2.7000 1.259971e-02
echo core_iv 1.6000 1.6500 2.8125 1.260106e-02
echo core_iv 1.6000 1.6500 2.9250 1.260200e-02
echo core_iv 1.6000 1.6500 3.0375 1.260265e-02
echo core_iv 1.6000 1.6500 3.1500 1.260311e-02
echo core_iv 1.6000 1.6500 3.2625 1.260343e-02
echo core_iv 1.6000 1.6500 3.3750 1.260365e-02
echo core_iv 1.6000 1.6500 3.4875 1.260381e-02
echo core_iv 1.6000 1.6500 3.6000 1.260392e-02
echo core_iv 1.6000 1.8000 0.0000 0.000000e+00
echo core_iv 1.6000 1.8000 0.1125 2.671213e-03
echo core_iv 1.6000 1.8000 0.2250 5.178211e-03
echo core_iv 1.6000 1.8000 0.3375 7.394820e-03
echo core_iv 1.6000 1.8000 0.4500 9.253640e-03
echo core_iv 1.6000 1.8000 0.5625 1.074447e-02
echo core_iv 1.6000 1.8000 0.6750 1.189799e-02
echo core_iv 1.6000 1.8000 0.7875 1.276596e-02
echo core_iv 1.6000 1.8000 0.9000 1.340547e-02
echo core_iv 1.6000 1.8000 1.0125 1.386936e-02
echo core_iv 1.6000 1.8000 1.1250 1.420209e-02
echo core_iv 1.6000 1.8000 1.2375 1.443880e-02
echo core_iv 1.6000 1.8000 1.3500 1.460624e-02
echo core_iv 1.6000 1.8000 1.4625 1.472419e-02
echo core_iv 1.6000 1.8000 1.5750 1.480704e-02
echo core_iv 1.6000 1.8000 1.6875 1.486511e-02
echo core_iv 1.6000 1.8000 1.8000 1.490576e-02
echo core_iv 1.6000 1.8000 1.9125 1.493419e-02
echo core_iv 1.6000 1.8000 2.0250 1.495406e-02
echo core_iv 1.6000 1.8000 2.1375 1.496793e-02
echo core_iv 1.6000 1.8000 2.2500 1.497762e-02
echo core_iv 1.6000 1.8000 2.3625 1.498438e-02
echo core_iv 1.6000 1.8000 2.4750 1.498910e-02
echo core_iv 1.6000 1.8000 2.5875 1.499240e-02
echo core_iv 1.6000 1.8000 2.7000 1.499469e-02
echo core_iv 1.6000 1.8000 2.8125 1.499630e-02
echo core_iv 1.6000 1.8000 2.9250 1.499742e-02
echo core_iv 1.6000 1.8000 3.0375 1.499820e-02
echo core_iv 1.6000 1.8000 3.1500 1.499874e-02
echo core_iv 1.6000 1.8000 3.2625 1.499912e-02
echo core_iv 1.6000 1.8000 3.3750 1.499939e-02
echo core_iv 1.6000 1.8000 3.4875 1.499957e-02
echo core_iv 1.6000 1.8000 3.6000 1.499970e-02
echo core_vcas 0.03
echo core_gate 0.000000e+00 0.00000 1.80000
echo core_gate 6.510417e-12 0.00000 1.80098
echo core_gate 1.302083e-11 0.13594 1.80195
echo core_gate 1.953125e-11 0.42891 1.80290
echo core_gate 2.604167e-11 0.72188 1.80383
echo core_gate 3.255208e-11 1.01484 1.80471
echo core_gate 3.906250e-11 1.30781 1.80556
echo core_gate 4.557292e-11 1.60078 1.80634
echo core_gate 5.208333e-11 1.80000 1.80707
echo core_gate 5.859375e-11 1.80000 1.80773
echo core_gate 6.510417e-11 1.80000 1.80831
echo core_gate 7.161458e-11 1.80000 1.80882
echo core_gate 7.812500e-11 1.80000 1.80924
echo core_gate 8.463542e-11 1.80000 1.80957
echo core_gate 9.114583e-11 1.80000 1.80981
echo core_gate 9.765625e-11 1.80000 1.80995
echo core_gate 1.041667e-10 1.80000 1.81000
echo core_gate 1.106771e-10 1.80000 1.80995
echo core_gate 1.171875e-10 1.80000 1.80981
echo core_gate 1.236979e-10 1.80000 1.80957
echo core_gate 1.302083e-10 1.80000 1.80924
echo core_gate 1.367188e-10 1.80000 1.80882
echo core_gate 1.432292e-10 1.80000 1.80831
echo core_gate 1.497396e-10 1.80000 1.80773
echo core_gate 1.562500e-10 1.80000 1.80707
echo core_gate 1.627604e-10 1.80000 1.80634
echo core_gate 1.692708e-10 1.80000 1.80556
echo core_gate 1.757812e-10 1.80000 1.80471
echo core_gate 1.822917e-10 1.80000 1.80383
echo core_gate 1.888021e-10 1.80000 1.80290
echo core_gate 1.953125e-10 1.80000 1.80195
echo core_gate 2.018229e-10 1.80000 1.80098
echo core_gate 2.083333e-10 1.80000 1.80000
echo core_gate 2.148438e-10 1.80000 1.79902
echo core_gate 2.213542e-10 1.64906 1.79805
echo core_gate 2.278646e-10 1.35609 1.79710
echo core_gate 2.343750e-10 1.06312 1.79617
echo core_gate 2.408854e-10 0.77016 1.79529
echo core_gate 2.473958e-10 0.47719 1.79444
echo core_gate 2.539062e-10 0.18422 1.79366
echo core_gate 2.604167e-10 0.00000 1.79293
echo core_gate 2.669271e-10 0.00000 1.79227
echo core_gate 2.734375e-10 0.00000 1.79169
echo core_gate 2.799479e-10 0.00000 1.79118
echo core_gate 2.864583e-10 0.00000 1.79076
echo core_gate 2.929687e-10 0.00000 1.79043
echo core_gate 2.994792e-10 0.00000 1.79019
echo core_gate 3.059896e-10 0.00000 1.79005
echo core_gate 3.125000e-10 0.00000 1.79000
echo core_gate 3.190104e-10 0.00000 1.79005
echo core_gate 3.255208e-10 0.00000 1.79019
echo core_gate 3.320313e-10 0.00000 1.79043
echo core_gate 3.385417e-10 0.00000 1.79076
echo core_gate 3.450521e-10 0.00000 1.79118
echo core_gate 3.515625e-10 0.00000 1.79169
echo core_gate 3.580729e-10 0.00000 1.79227
echo core_gate 3.645833e-10 0.00000 1.79293
echo core_gate 3.710938e-10 0.00000 1.79366
echo core_gate 3.776042e-10 0.00000 1.79444
echo core_gate 3.841146e-10 0.00000 1.79529
echo core_gate 3.906250e-10 0.00000 1.79617
echo core_gate 3.971354e-10 0.00000 1.79710
echo core_gate 4.036458e-10 0.00000 1.79805
echo core_gate 4.101563e-10 0.00000 1.79902
echo core_q 0 0.4005 210.1167
echo core_q 0 0.8010 306.2113
echo core_q 0 1.2015 347.5461
echo core_q 0 1.6020 375.1985
echo core_q 0 2.0025 399.9641
echo core_q 0 2.4030 424.1425
echo core_q 0 2.8035 448.2024
echo core_q 0 3.2040 472.2385
echo core_q 0 3.6045 496.2697
echo core_q 0 4.0050 520.2999
echo core_q 0 4.4055 544.3300
echo core_q 0 4.8060 568.3600
echo core_q 0 5.2065 592.3900
echo core_q 0 5.6070 616.4200
echo core_q 0 6.0075 640.4500
echo core_q 0 6.4080 664.4800
echo core_code 0 cdrain_ff 103.6954 rseries_ohm 8.00
echo core_q 1 0.4005 211.3983
echo core_q 1 0.8010 308.7745
echo core_q 1 1.2015 351.3909
echo core_q 1 1.6020 380.3249
echo core_q 1 2.0025 406.3721
echo core_q 1 2.4030 431.8321
echo core_q 1 2.8035 457.1736
echo core_q 1 3.2040 482.4913
echo core_q 1 3.6045 507.8041
echo core_q 1 4.0050 533.1159
echo core_q 1 4.4055 558.4276
echo core_q 1 4.8060 583.7392
echo core_q 1 5.2065 609.0508
echo core_q 1 5.6070 634.3624
echo core_q 1 6.0075 659.6740
echo core_q 1 6.4080 684.9856
echo core_code 1 cdrain_ff 106.8954 rseries_ohm 7.50
echo core_q 2 0.4005 212.6799
echo core_q 2 0.8010 311.3377
echo core_q 2 1.2015 355.2357
echo core_q 2 1.6020 385.4513
echo core_q 2 2.0025 412.7801
echo core_q 2 2.4030 439.5217
echo core_q 2 2.8035 466.1448
echo core_q 2 3.2040 492.7441
echo core_q 2 3.6045 519.3385
echo core_q 2 4.0050 545.9319
echo core_q 2 4.4055 572.5252
echo core_q 2 4.8060 599.1184
echo core_q 2 5.2065 625.7116
echo core_q 2 5.6070 652.3048
echo core_q 2 6.0075 678.8980
echo core_q 2 6.4080 705.4912
echo core_code 2 cdrain_ff 110.0954 rseries_ohm 7.00
echo core_q 3 0.4005 213.9615
echo core_q 3 0.8010 313.9009
echo core_q 3 1.2015 359.0805
echo core_q 3 1.6020 390.5777
echo core_q 3 2.0025 419.1881
echo core_q 3 2.4030 447.2113
echo core_q 3 2.8035 475.1160
echo core_q 3 3.2040 502.9969
echo core_q 3 3.6045 530.8729
echo core_q 3 4.0050 558.7479
echo core_q 3 4.4055 586.6228
echo core_q 3 4.8060 614.4976
echo core_q 3 5.2065 642.3724
echo core_q 3 5.6070 670.2472
echo core_q 3 6.0075 698.1220
echo core_q 3 6.4080 725.9968
echo core_code 3 cdrain_ff 113.2954 rseries_ohm 6.50
echo core_q 4 0.4005 215.2431
echo core_q 4 0.8010 316.4641
echo core_q 4 1.2015 362.9253
echo core_q 4 1.6020 395.7041
echo core_q 4 2.0025 425.5961
echo core_q 4 2.4030 454.9009
echo core_q 4 2.8035 484.0872
echo core_q 4 3.2040 513.2497
echo core_q 4 3.6045 542.4073
echo core_q 4 4.0050 571.5639
echo core_q 4 4.4055 600.7204
echo core_q 4 4.8060 629.8768
echo core_q 4 5.2065 659.0332
echo core_q 4 5.6070 688.1896
echo core_q 4 6.0075 717.3460
echo core_q 4 6.4080 746.5024
echo core_code 4 cdrain_ff 116.4954 rseries_ohm 6.00
echo core_q 5 0.4005 216.5247
echo core_q 5 0.8010 319.0273
echo core_q 5 1.2015 366.7701
echo core_q 5 1.6020 400.8305
echo core_q 5 2.0025 432.0041
echo core_q 5 2.4030 462.5905
echo core_q 5 2.8035 493.0584
echo core_q 5 3.2040 523.5025
echo core_q 5 3.6045 553.9417
echo core_q 5 4.0050 584.3799
echo core_q 5 4.4055 614.8180
echo core_q 5 4.8060 645.2560
echo core_q 5 5.2065 675.6940
echo core_q 5 5.6070 706.1320
echo core_q 5 6.0075 736.5700
echo core_q 5 6.4080 767.0080
echo core_code 5 cdrain_ff 119.6954 rseries_ohm 5.50
echo core_q 6 0.4005 217.8063
echo core_q 6 0.8010 321.5905
echo core_q 6 1.2015 370.6149
echo core_q 6 1.6020 405.9569
echo core_q 6 2.0025 438.4121
echo core_q 6 2.4030 470.2801
echo core_q 6 2.8035 502.0296
echo core_q 6 3.2040 533.7553
echo core_q 6 3.6045 565.4761
echo core_q 6 4.0050 597.1959
echo core_q 6 4.4055 628.9156
echo core_q 6 4.8060 660.6352
echo core_q 6 5.2065 692.3548
echo core_q 6 5.6070 724.0744
echo core_q 6 6.0075 755.7940
echo core_q 6 6.4080 787.5136
echo core_code 6 cdrain_ff 122.8954 rseries_ohm 5.00
echo core_q 7 0.4005 219.0879
echo core_q 7 0.8010 324.1537
echo core_q 7 1.2015 374.4597
echo core_q 7 1.6020 411.0833
echo core_q 7 2.0025 444.8201
echo core_q 7 2.4030 477.9697
echo core_q 7 2.8035 511.0008
echo core_q 7 3.2040 544.0081
echo core_q 7 3.6045 577.0105
echo core_q 7 4.0050 610.0119
echo core_q 7 4.4055 643.0132
echo core_q 7 4.8060 676.0144
echo core_q 7 5.2065 709.0156
echo core_q 7 5.6070 742.0168
echo core_q 7 6.0075 775.0180
echo core_q 7 6.4080 808.0192
echo core_code 7 cdrain_ff 126.0954 rseries_ohm 4.50
echo core_qoff 0.4005 24.0300
echo core_qoff 0.8010 48.0600
echo core_qoff 1.2015 72.0900
echo core_qoff 1.6020 96.1200
echo core_qoff 2.0025 120.1500
echo core_qoff 2.4030 144.1800
echo core_qoff 2.8035 168.2100
echo core_qoff 3.2040 192.2400
echo core_qoff 3.6045 216.2700
echo core_qoff 4.0050 240.3000
echo core_qoff 4.4055 264.3300
echo core_qoff 4.8060 288.3600
echo core_qoff 5.2065 312.3900
echo core_qoff 5.6070 336.4200
echo core_qoff 6.0075 360.4500
echo core_qoff 6.4080 384.4800
.endc
