mct: MSB MCT 5 on the drawn DAC, the other blocks from their schematics
.include schematics.inc
.include mct.inc
.end
