* a run folder's deck, written for tests/test_r11.py in the shape that signoff sim leaves
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include ../r11_cells.spice
Va IN 0 PWL(0 0 1u 1.2 2u 0.2)
Vd VDD 0 1.8
Xdut IN OUT VDD 0 top
Rload OUT 0 1k
.control
echo "the R11 lines would be here"
.endc
.end
