* sense_body.cir  SG13G2 sense NMOS (W = L = 2 um, diode-connected) against
* current, temperature and forward body bias, with its body current.
* Included by sense_body_CORNER.sp, which selects the model section. Ideal
* sources only: this is a study bench, not a cell.

Ib    0  vs  0.5u
Vbn   bn 0   0
Xsense vs vs 0 bn sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
echo "columns temp_c id_ua bn_v vgs_mv body_na"
foreach tc -40 -10 25 55 80
  option temp=$tc
  foreach id 0.1 0.5 2
    alter Ib dc = $id * 1e-6
    foreach bn 0 0.1 0.2 0.3 0.4 0.5 0.6
      alter Vbn dc = $bn
      op
      let vgs_mv = v(vs) * 1000
      let body_na = -i(Vbn) * 1e9
      echo "row $tc $id $bn $&vgs_mv $&body_na"
      destroy all
    end
  end
end
echo "sense_body: end of deck"
.endc
