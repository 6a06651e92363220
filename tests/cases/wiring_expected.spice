* BETWEEN INPUT STAGE NETS
cwire1 inn inp 2.5f
cwire2 inn zg 0.75f
cwire3 inp xin.tail 1.5f
* TO SUPPLIES, BIAS LINES AND THE REST OF THE CORE
cwire4 inp 0 7f
cwire5 outa 0 8f
cwire6 xin.tail 0 9f
cwire7 zg 0 7.2f
