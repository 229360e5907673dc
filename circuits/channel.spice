* channel
.include pipeline.spice
.subckt channel vdda vddd vss vinp vinn vrefh vrefl clk en s1_1 s1_0 s2_1 s2_0 s3_1 s3_0 f2 f1 f0
xclock vddd vss clk en p1 p1e p2 p2e run p1eb p2eb clkgen
xpipeline vdda vddd vss vinp vinn vrefh vrefl en p1 p1e p2 p2e run p1eb p2eb s1_1 s1_0 s2_1 s2_0 s3_1 s3_0 f2 f1 f0 pipeline
.ends channel
