* The core's quads and capacitors, exactly as in cells/core.sp, for the review
* decks that put an ideal OTA or common-mode loop around them
.subckt core_network inp inn outp outn vctrlp vctrln sump sumn vssa
xmrc_in inp inn sumn sump vctrln vctrlp vssa mrc w1=3.75u w2=3.7u
xmrc_fb outp outn sumn sump vctrlp vctrln vssa mrc w1=3.7u w2=3.75u

xc2p1 sumn outp cap_cmim w=26.9u l=26.9u
xc2p2 sumn outp cap_cmim w=26.9u l=26.9u
xc2p3 sumn outp cap_cmim w=26.9u l=26.9u
xc2p4 sumn outp cap_cmim w=26.9u l=26.9u
xc2n1 sump outn cap_cmim w=26.9u l=26.9u
xc2n2 sump outn cap_cmim w=26.9u l=26.9u
xc2n3 sump outn cap_cmim w=26.9u l=26.9u
xc2n4 sump outn cap_cmim w=26.9u l=26.9u
xc1p1 sumn inp cap_cmim w=27.3u l=27.3u
xc1p2 sumn inp cap_cmim w=27.3u l=27.3u
xc1p3 sumn inp cap_cmim w=27.3u l=27.3u
xc1p4 sumn inp cap_cmim w=27.3u l=27.3u
xc1n1 sump inn cap_cmim w=27.3u l=27.3u
xc1n2 sump inn cap_cmim w=27.3u l=27.3u
xc1n3 sump inn cap_cmim w=27.3u l=27.3u
xc1n4 sump inn cap_cmim w=27.3u l=27.3u
.ends core_network
