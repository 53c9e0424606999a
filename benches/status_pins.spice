cpgood pgood 0 1p
cready ready 0 1p
