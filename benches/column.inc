* column model on each input
rcolp srcp vinp 2k
ccolp vinp 0 1p
rcoln srcn vinn 2k
ccoln vinn 0 1p
