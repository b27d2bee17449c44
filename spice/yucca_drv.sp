* yucca_drv: the sequencer's output drivers on VDD, between the logic and the analog control lines

.subckt yucca_drv PDI PDBI BOOSTI SEL3I SEL5I SEL7I READYI PD PDB BOOST SEL3 SEL5 SEL7 READY VDD VSS
xpd    PD    PDI    VDD VSS sg13g2_buf_2 ; pd loads every ota's header and pull-downs, about 0.1 pf
xpdb   PDB   PDBI   VDD VSS sg13g2_buf_1
xboost BOOST BOOSTI VDD VSS sg13g2_buf_1
xsel3  SEL3  SEL3I  VDD VSS sg13g2_buf_1
xsel5  SEL5  SEL5I  VDD VSS sg13g2_buf_1
xsel7  SEL7  SEL7I  VDD VSS sg13g2_buf_1
xready READY READYI VDD VSS sg13g2_buf_1 ; the macro's output pin

* estimated wire loads
cwpd   PD    VSS 10f
cwpdb  PDB   VSS 5f
cwboost BOOST VSS 5f
cwsel3 SEL3  VSS 5f
cwsel5 SEL5  VSS 5f
cwsel7 SEL7  VSS 5f
cwready READY VSS 10f
.ends yucca_drv
