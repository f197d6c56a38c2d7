* dc ties of the loop benches: the differential part follows the outputs, the common mode
* stays at vcmi so the pair can never be driven off by its own outputs
etiep tiep 0 value={v(vcmi) + (v(outn) - v(outp)) / 2}
etien tien 0 value={v(vcmi) + (v(outp) - v(outn)) / 2}
etiec tiec 0 value={(v(outp) + v(outn)) / 2 - v(vcmo) + v(cmref)}
rtiep tiep sump 10meg
rtien tien sumn 10meg
rtiec tiec ctl 10meg
