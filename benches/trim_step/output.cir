* combiner, buffer, serializer and detector
Xcombiner edge2 edge4 edge6 edge8 edge3 edge5 edge7 edge1 combined combinedb vdd 0 edge_combiner
Xbuffer combined clock clockb vdd 0 output_buffer
Cserializer clock 0 {20f*cscale}
Cdetector clockb 0 {1f*cscale}

* wire loads
Ccombined combined 0 {cwire}
Ccombinedb combinedb 0 {cwire}
Cclock clock 0 {cwire}
Cclockb clockb 0 {cwire}
