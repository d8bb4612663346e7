# Datasheet test

From {{run}}.

{{corners}}

{{rows}}

{{corner_figures}}
