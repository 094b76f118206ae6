* Vanlume core, LVS schematic
.include inmatch.spice
.include reuse.spice
.include interstage.spice
.include output.spice
.include bias.spice
.include enable.spice
.include core.spice
