.subckt bpf IN OUT VCM VFP VFN VBP VBN IBIAS VDD VSS

XCORE IN OUT VCM VREF VFP VFN VBP VBN NB PB LG VDD VSS bpf_core
XBIAS IBIAS NB PB VDD VSS bias
XVCM VCM VREF NB PB VDD VSS vcmgen
XLBIAS NB LG VDD VSS leadbias

* wire load estimates
CW1 VREF VSS 30f

.ends bpf
