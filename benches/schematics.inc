* BLOCKS NOT DRAWN YET
* For a configuration that lists the drawn DAC alone: the other blocks of the core
* come from their schematics here.
.include ../cells/tg_sample.spice
.include ../cells/plate_drv.spice
.include ../cells/vcm_gen.spice
.include ../cells/phase_gen.spice
.include ../cells/sa_comp.spice
.include ../cells/sa_mod.spice
.include ../cells/ota_fc.spice
.include ../cells/isd_sw.spice
