* encoder_study_no_ceiling.sp : a deck whose tran line has no ceiling
V1 a 0 1
.control
tran 5p 10n
.endc
.end
