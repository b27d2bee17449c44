* yucca_diff: fractional-order differentiator, VH = H(s)*(v(P)-v(N))
* H = K*(s^2 + b1*w0*s + b0*w0^2)/(s^2 + c1*w0*s + c0*w0^2), summed at the resistive node VH from a
* high-pass node (VH itself, gain K), a band-pass state VBP and a low-pass state VLP.
* Every coefficient is a ratio of the bias currents on the IB lines; VHI and VHR are the sense taps of VH
* for the integrator and the load OTA (tied to VH one level up).

.subckt yucca_diff P N VH VHI VHR VBP VLP IBH IBIN IBL IBB IBI1 IBI2 IBBETA IBGAM PD VDD VSS

* summing node: gh*(N-VH) + K*gh*(P-N) - gb*VBP - gl*VLP = 0 at DC and in band
xh     N    VHR  VH  IBH  PD VDD VSS yucca_ota
xin1   P    N    VH  IBIN PD VDD VSS yucca_ota
xin2   P    N    VH  IBIN PD VDD VSS yucca_ota
xin3   P    N    VH  IBIN PD VDD VSS yucca_ota
xin4   P    N    VH  IBIN PD VDD VSS yucca_ota
xin5   P    N    VH  IBIN PD VDD VSS yucca_ota
xin6   P    N    VH  IBIN PD VDD VSS yucca_ota
xb1    N    VBP  VH  IBB  PD VDD VSS yucca_ota
xb2    N    VBP  VH  IBB  PD VDD VSS yucca_ota
xb3    N    VBP  VH  IBB  PD VDD VSS yucca_ota
xb4    N    VBP  VH  IBB  PD VDD VSS yucca_ota
xb5    N    VBP  VH  IBB  PD VDD VSS yucca_ota
xb6    N    VBP  VH  IBB  PD VDD VSS yucca_ota
xb7    N    VBP  VH  IBB  PD VDD VSS yucca_ota
xb8    N    VBP  VH  IBB  PD VDD VSS yucca_ota
xb9    N    VBP  VH  IBB  PD VDD VSS yucca_ota
xl1    N    VLP  VH  IBL  PD VDD VSS yucca_ota
xl2    N    VLP  VH  IBL  PD VDD VSS yucca_ota
xl3    N    VLP  VH  IBL  PD VDD VSS yucca_ota
xl4    N    VLP  VH  IBL  PD VDD VSS yucca_ota
xl5    N    VLP  VH  IBL  PD VDD VSS yucca_ota
xl6    N    VLP  VH  IBL  PD VDD VSS yucca_ota

* band-pass integrator: C1*dVBP/dt = g1*VH - g1/K*(P-N)
xi1    VHI  N    VBP IBI1   PD VDD VSS yucca_ota
xbeta  N    P    VBP IBBETA PD VDD VSS yucca_ota
xc1    VBP  VSS  cap_cmim w=57.68u l=57.68u

* low-pass integrator: C2*dVLP/dt = g2*VBP - g_gamma*(P-N)
xi2    VBP  N    VLP IBI2   PD VDD VSS yucca_ota
xgam   N    P    VLP IBGAM  PD VDD VSS yucca_ota
xc2    VLP  VSS  cap_cmim w=57.68u l=57.68u

.ends yucca_diff
