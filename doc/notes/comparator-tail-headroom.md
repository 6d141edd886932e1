# Comparator tail squeezed at ss_cold

The replica puts ref at only 0.72 V at ss_cold. With a W=2 L=0.5 LVT pair the tail sat at
0.08 to 0.09 V, where the bias sink is out of saturation. It gave 13% less than a 2 uA tail
and 19% less than the 3 uA tail that the delay needs.

The pair is now W=6, which takes the tail to 0.13 V, and the sink there gives 95% of its
current. A wider pair would buy little more headroom and would pull more charge from the
OTA output when stage falls (5.3 fC now, 1.8 fC at W=2). Note that 0.13 V is below the
0.2 V that the bias tail outputs are characterised from.
