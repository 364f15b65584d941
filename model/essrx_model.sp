* essrx channel from the Verilog-A blocks
* Needs the model cards tia_card, postamp_card, dac_card and comparator_card, and the
* compiled model/essrx.va loaded with pre_osdi or osdi.
.subckt essrx_model inp inn range
+ dlo0 dlo1 dlo2 dlo3 dlo4 dlo5 dlo6
+ dhi0 dhi1 dhi2 dhi3 dhi4 dhi5 dhi6
+ busy mark_lo mark_hi tiap tian outap outan outbp outbn
Ntia inp inn tiap tian range tia_card
Nposta tiap tian outap outan postamp_card
Npostb tiap tian outbp outbn postamp_card
Ndaclo dlo6 dlo5 dlo4 dlo3 dlo2 dlo1 dlo0 busy outap outan dac_card
Ndachi dhi6 dhi5 dhi4 dhi3 dhi2 dhi1 dhi0 busy outbp outbn dac_card
Ncmplo outap outan mark_lo comparator_card
Ncmphi outbp outbn mark_hi comparator_card
.ends essrx_model
