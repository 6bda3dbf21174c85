mct: MSB MCT 5 through the test entry, with a static charge measurement of the same DAC
.include mct.inc
.end
