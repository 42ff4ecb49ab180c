X1 VDD G Y VDD sg13_lv_pmos ad=0.76q pd=4.38u as=0.5p ps=3u w=4u l=0.3u pre_layout=0
