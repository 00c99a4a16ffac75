* r11_range: a deck of the range bench's shape for tests/test_r11.py (two cases in a foreach loop)
.include r11_cells.spice
.param amp=1.2
Va IN 0 PWL(0 0 1u {amp} 2u 0.2)
Vd VDD 0 1.8
Xdut IN OUT VDD 0 top
Rload OUT 0 1k
Bpk PK 0 V = v(IN)
.control
set best = -9
foreach case 1 2
  if $case = 2
    alterparam amp=1.5
    reset
  end
  if $case = 1
    tran 1n 3u
  end
  if $case = 2
    tran 1n 2u
  end
  meas tran pk max v(PK)
  echo case $case: peak $&pk
end
meas tran last avg v(OUT) from=1u to=2u
.endc
.end
