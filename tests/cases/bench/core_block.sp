rdummy a 0 1k
vdummy a 0 {vdd}
.control
op
echo core_code 0 cdrain_ff 106.00 rseries_ohm 8.00 qmid_fc 280 vmid_v 0.70
echo core_code 1 cdrain_ff 109.20 rseries_ohm 7.50 qmid_fc 280 vmid_v 0.70
echo core_code 2 cdrain_ff 112.40 rseries_ohm 7.00 qmid_fc 280 vmid_v 0.70
echo core_code 3 cdrain_ff 115.60 rseries_ohm 6.50 qmid_fc 280 vmid_v 0.70
echo core_code 4 cdrain_ff 118.80 rseries_ohm 6.00 qmid_fc 280 vmid_v 0.70
echo core_code 5 cdrain_ff 122.00 rseries_ohm 5.50 qmid_fc 280 vmid_v 0.70
echo core_code 6 cdrain_ff 125.20 rseries_ohm 5.00 qmid_fc 280 vmid_v 0.70
echo core_code 7 cdrain_ff 128.40 rseries_ohm 4.50 qmid_fc 280 vmid_v 0.70
echo core_iv 0.00 0.000000e+00
echo core_iv 0.10 3.966213e-03
echo core_iv 0.20 7.737673e-03
echo core_iv 0.30 1.115609e-02
echo core_iv 0.40 1.412249e-02
echo core_iv 0.50 1.660092e-02
echo core_iv 0.60 1.860692e-02
echo core_iv 0.70 2.018922e-02
echo core_iv 0.80 2.141212e-02
echo core_iv 0.90 2.234244e-02
echo core_iv 1.00 2.304171e-02
echo core_iv 1.10 2.356258e-02
echo core_iv 1.20 2.394793e-02
echo core_iv 1.30 2.423161e-02
echo core_iv 1.40 2.443968e-02
echo core_iv 1.50 2.459187e-02
echo core_iv 1.60 2.470297e-02
echo core_iv 1.70 2.478396e-02
echo core_iv 1.80 2.484294e-02
echo core_iv 1.90 2.488585e-02
echo core_iv 2.00 2.491706e-02
echo core_iv 2.10 2.493975e-02
echo core_iv 2.20 2.495623e-02
echo core_iv 2.30 2.496821e-02
echo core_iv 2.40 2.497691e-02
echo core_iv 2.50 2.498323e-02
echo core_iv 2.60 2.498782e-02
echo core_iv 2.70 2.499116e-02
echo core_iv 2.80 2.499358e-02
echo core_iv 2.90 2.499534e-02
echo core_iv 3.00 2.499661e-02
echo core_iv 3.10 2.499754e-02
echo core_iv 3.20 2.499821e-02
echo core_iv 3.30 2.499870e-02
echo core_iv 3.40 2.499906e-02
echo core_iv 3.50 2.499932e-02
echo core_iv 3.60 2.499950e-02
.endc
