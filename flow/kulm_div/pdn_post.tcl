keep_prescaler 1
