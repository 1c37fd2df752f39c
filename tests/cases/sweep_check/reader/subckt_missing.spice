* p_n1, extracted by Magic
