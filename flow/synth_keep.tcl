setattr -set keep 1 {strobe_reset_sync$strobe_ctrl.loss_sync/t:$aldff} {strobe_reset_sync$strobe_ctrl.loss_copy/t:$aldff}
