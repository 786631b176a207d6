datasheet case: the comparator and the bias block alone
xbias en ibdet ibboost ibcomp ready enh enhb loop loop vddl vddh 0 dunlink_bias
xdut inp inn out ibcomp en enhb vddl vddh 0 dunlink_comp
.end
