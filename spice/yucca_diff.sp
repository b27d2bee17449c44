* yucca_diff: fractional-order differentiator, VH = H(s)*(v(P)-v(N))
* H = K*(s^2 + b1*w0*s + b0*w0^2)/(s^2 + c1*w0*s + c0*w0^2), summed at the resistive node VH from a
* high-pass node (VH itself, gain K), a band-pass state VBP and a low-pass state VLP.
* Every coefficient is a ratio of the bias currents on the IB lines; VHI and VHR are the sense taps of VH
* for the integrator and the load OTA (tied to VH one level up).
* Only the input units (K*gh, beta, gamma) sense P - N. Every other input senses a state, VH or the internal
* reference VR, never N: the states sit on capacitors to VSS, so a state sensed against N would see a moving
* N as a common-mode input and the element would float only with N held.

.subckt yucca_diff P N VR VH VHI VHR VBP VLP IBH IBIN IBL IBB IBI1 IBI2 IBBETA IBGAM PD VDD VSS

* summing node: gh*(VR-VH) + K*gh*(P-N) - gb*(VBP-VR) - gl*(VLP-VR) = 0 at DC and in band
xh     VR   VHR  VH  IBH  PD VDD VSS yucca_ota
xin1   P    N    VH  IBIN PD VDD VSS yucca_ota
xin2   P    N    VH  IBIN PD VDD VSS yucca_ota
xin3   P    N    VH  IBIN PD VDD VSS yucca_ota
xin4   P    N    VH  IBIN PD VDD VSS yucca_ota
xin5   P    N    VH  IBIN PD VDD VSS yucca_ota
xin6   P    N    VH  IBIN PD VDD VSS yucca_ota
xb1    VR   VBP  VH  IBB  PD VDD VSS yucca_ota
xb2    VR   VBP  VH  IBB  PD VDD VSS yucca_ota
xb3    VR   VBP  VH  IBB  PD VDD VSS yucca_ota
xb4    VR   VBP  VH  IBB  PD VDD VSS yucca_ota
xb5    VR   VBP  VH  IBB  PD VDD VSS yucca_ota
xb6    VR   VBP  VH  IBB  PD VDD VSS yucca_ota
xb7    VR   VBP  VH  IBB  PD VDD VSS yucca_ota
xb8    VR   VBP  VH  IBB  PD VDD VSS yucca_ota
xb9    VR   VBP  VH  IBB  PD VDD VSS yucca_ota
xl1    VR   VLP  VH  IBL  PD VDD VSS yucca_ota
xl2    VR   VLP  VH  IBL  PD VDD VSS yucca_ota
xl3    VR   VLP  VH  IBL  PD VDD VSS yucca_ota
xl4    VR   VLP  VH  IBL  PD VDD VSS yucca_ota
xl5    VR   VLP  VH  IBL  PD VDD VSS yucca_ota
xl6    VR   VLP  VH  IBL  PD VDD VSS yucca_ota

* band-pass integrator: C1*dVBP/dt = g1*(VH-VR) - g1/K*(P-N)
xi1    VHI  VR   VBP IBI1   PD VDD VSS yucca_ota
xbeta  N    P    VBP IBBETA PD VDD VSS yucca_ota
xc1    VBP  VSS  cap_cmim w=57.68u l=57.68u

* low-pass integrator: C2*dVLP/dt = g2*(VBP-VR) - g_gamma*(P-N)
xi2    VBP  VR   VLP IBI2   PD VDD VSS yucca_ota
xgam   N    P    VLP IBGAM  PD VDD VSS yucca_ota
xc2    VLP  VSS  cap_cmim w=57.68u l=57.68u

.ends yucca_diff
