# Datasheet test

From {{run}}.

{{corners}}

{{rows}}

{{corner_figures}}

High gain holds 1 dB up to {{highgain_limit}}.

Low gain holds 1 dB up to {{lowgain_limit}}.

Standby tail:

{{standby_tail}}

Package gain is {{package_gain}}.
