# OTA output range with cascode levels taken from Vcm

With the PMOS input gates split onto coupling capacitors but the PMOS cascode still on VCP
(about 0.1 V under Vcm), the output range stayed that of the tied-gate OTA: the cascode levels
follow Vcm, so the PMOS stack sat at the same place whatever level the split gate was given. At
fast the window between the NMOS and PMOS cascodes was 0.46 to 0.67 V, and the output common
mode of the first landing (0.656 V) sat at its top.

Cause: the range is set by the cascode gate levels, not by the input gates alone.

Fix: each OTA makes its own PMOS gate and cascode levels from VDDA. Two sinks on VBN pull about
0.5 uA through rhigh, and two PMOS diodes at the density of the input and cascode devices sit
under the taps. The starving PMOS then keeps 0.14 to 0.20 V and the input PMOS 0.13 to 0.18 V
from slow to fast, because rhigh falls at fast and hot where the sink current rises. The NMOS
side keeps VCN from the bias, with a sparse 60/2 cascode so that the input NMOS has 0.15 to
0.23 V.
