* Behavioural tri-state PFD with delayed AND reset, no hold
.subckt hogard_pfd vdd vss ref fb up upb dn dnb hold
aadc [ref fb] [ref_d fb_d] beh_adc
ahigh one beh_high
alow zero beh_low
aup one ref_d zero reset up_d upb_d beh_dff
adn one fb_d zero reset dn_d dnb_d beh_dff
areset [up_d dn_d] reset beh_and
adac [up_d upb_d dn_d dnb_d zero] [up upb dn dnb hold] beh_dac
.ends hogard_pfd
