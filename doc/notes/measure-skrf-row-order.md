# Out-of-order Touchstone rows

A Touchstone file with its data rows in reverse order was accepted by `twoport.read`. scikit-rf 2.3 sorts rows whose frequencies do not rise and only issues an InvalidFrequencyWarning, so the check on rising frequencies after the read never saw the fault. A file like that comes from a broken writer or a concatenation and must not be used. The read now turns that warning into an error, and the garbled-file test keeps a reversed-rows case.
