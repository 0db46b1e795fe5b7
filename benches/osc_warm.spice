* cauxo osc with a warm start from the code that the cold walk finds at tt
.include osc.spice

.param warm=1 start_code=11 start_fine=0
