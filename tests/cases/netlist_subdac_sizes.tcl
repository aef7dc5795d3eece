# Sizing that the sub-DAC netlist cases were cut from; it stays when the live sizing moves
set case_sizes [dict create \
    source  {device nfet_01v8_lvt w 25.2 l 12.6 fingers 4} \
    cascode {device nfet_01v8_lvt w 8.0 l 1.0 fingers 2} \
    switch  {device nfet_01v8_lvt w 4.0 l 0.35 fingers 2} \
    dummy   {device nfet_01v8_lvt w 2.0 l 0.35 fingers 1} \
    bias    {device nfet_01v8_lvt w 1.0 l 1.9 fingers 1} \
    copy    {device nfet_01v8_lvt w 25.2 l 12.6 fingers 4} \
    mirror  {device pfet_01v8_lvt w 16.0 l 2.0 fingers 4} \
    decouple {device nfet_01v8_lvt w 12.0 l 10.0 fingers 1} \
    driver_inverter_n {device nfet_01v8 w 0.42 l 0.15 fingers 1} \
    driver_inverter_p {device pfet_01v8 w 0.84 l 0.15 fingers 1} \
    driver_pass_n {device nfet_01v8 w 0.42 l 0.15 fingers 1} \
    driver_pass_p {device pfet_01v8 w 0.84 l 0.15 fingers 1} \
    driver_output_n {device nfet_01v8 w 0.42 l 0.15 fingers 1} \
    driver_output_p {device pfet_01v8 w 2.0 l 0.15 fingers 1} \
]
