vtrim0 trim0_drive 0 {1.8*(floor(code/1)-2*floor(code/2))}
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 {1.8*(floor(code/2)-2*floor(code/4))}
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 {1.8*(floor(code/4)-2*floor(code/8))}
rtrim2 trim2_drive trim2 1k
vtrim3 trim3_drive 0 {1.8*(floor(code/8)-2*floor(code/16))}
rtrim3 trim3_drive trim3 1k
vtrim4 trim4_drive 0 {1.8*(floor(code/16)-2*floor(code/32))}
rtrim4 trim4_drive trim4 1k
